* zn_decode gain code decode
.subckt zn_decode VDD VSS B4 B3 B2 B1 B0 PDB ON4 ON3 ON2 ON1 ON0 ONB4 ONB3 ONB2 ONB1 ONB0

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
.ends zn_decode
