* zn_barray binary current array
.subckt zn_barray VDD VSS OUT B4 B3 B2 B1 B0 PD PDB GP GN VCP VCN

* decode bits, all off in power-down
* Logic and gate switches keep their bulk on the rail because body effect does
* not matter there.
XL0A ONB0 B0 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL0B ONB0 PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL0C ONB0 B0 NS0 VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL0D NS0 PDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL0E ON0 ONB0 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL0F ON0 ONB0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL1A ONB1 B1 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL1B ONB1 PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL1C ONB1 B1 NS1 VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL1D NS1 PDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL1E ON1 ONB1 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL1F ON1 ONB1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL2A ONB2 B2 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL2B ONB2 PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL2C ONB2 B2 NS2 VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL2D NS2 PDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL2E ON2 ONB2 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL2F ON2 ONB2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL3A ONB3 B3 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL3B ONB3 PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL3C ONB3 B3 NS3 VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL3D NS3 PDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL3E ON3 ONB3 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL3F ON3 ONB3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL4A ONB4 B4 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL4B ONB4 PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL4C ONB4 B4 NS4 VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL4D NS4 PDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode
XL4E ON4 ONB4 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, static decode
XL4F ON4 ONB4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, static decode

* connect each bit's gates to the line or to the rail
XSP0 GP0 ONB0 GP VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XSP1 GP1 ONB1 GP VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XSP2 GP2 ONB2 GP VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XSP3 GP3 ONB3 GP VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XSP4 GP4 ONB4 GP VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XRP0 GP0 ON0 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XRP1 GP1 ON1 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XRP2 GP2 ON2 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XRP3 GP3 ON3 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XRP4 GP4 ON4 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XSN0 GN0 ON0 GN VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XSN1 GN1 ON1 GN VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XSN2 GN2 ON2 GN VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XSN3 GN3 ON3 GN VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XSN4 GN4 ON4 GN VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XRN0 GN0 ONB0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XRN1 GN1 ONB1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XRN2 GN2 ONB2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XRN3 GN3 ONB3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XRN4 GN4 ONB4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current

* cascodes, one per bit
XCP0 OUT VCP UP0 VDD sg13_hv_pmos w=2.5u l=0.5u ng=1 $ density of the reference cascode
XCP1 OUT VCP UP1 VDD sg13_hv_pmos w=5u l=0.5u ng=2 $ density of the reference cascode
XCP2 OUT VCP UP2 VDD sg13_hv_pmos w=10u l=0.5u ng=4 $ density of the reference cascode
XCP3 OUT VCP UP3 VDD sg13_hv_pmos w=20u l=0.5u ng=8 $ density of the reference cascode
XCP4 OUT VCP UP4 VDD sg13_hv_pmos w=40u l=0.5u ng=16 $ density of the reference cascode
XCN0 OUT VCN UN0 UN0 sg13_hv_nmos w=2.5u l=0.5u ng=1 $ density of the reference cascode
XCN1 OUT VCN UN1 UN1 sg13_hv_nmos w=5u l=0.5u ng=2 $ density of the reference cascode
XCN2 OUT VCN UN2 UN2 sg13_hv_nmos w=10u l=0.5u ng=4 $ density of the reference cascode
XCN3 OUT VCN UN3 UN3 sg13_hv_nmos w=20u l=0.5u ng=8 $ density of the reference cascode
XCN4 OUT VCN UN4 UN4 sg13_hv_nmos w=40u l=0.5u ng=16 $ density of the reference cascode

* PMOS units
XP0A UP0 GP0 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP1A UP1 GP1 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP1B UP1 GP1 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP2A UP2 GP2 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP2B UP2 GP2 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP2C UP2 GP2 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP2D UP2 GP2 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP3A UP3 GP3 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP3B UP3 GP3 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP3C UP3 GP3 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP3D UP3 GP3 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP3E UP3 GP3 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP3F UP3 GP3 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP3G UP3 GP3 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP3H UP3 GP3 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4A UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4B UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4C UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4D UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4E UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4F UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4G UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4H UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4I UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4J UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4K UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4L UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4M UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4N UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4O UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit
XP4P UP4 GP4 VDD VDD sg13_hv_pmos w=1u l=4u $ unit

* NMOS units
XN0A UN0 GN0 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN1A UN1 GN1 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN1B UN1 GN1 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN2A UN2 GN2 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN2B UN2 GN2 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN2C UN2 GN2 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN2D UN2 GN2 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN3A UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN3B UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN3C UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN3D UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN3E UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN3F UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN3G UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN3H UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4A UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4B UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4C UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4D UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4E UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4F UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4G UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4H UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4I UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4J UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4K UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4L UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4M UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4N UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4O UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
XN4P UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=6u $ unit
.ends zn_barray
