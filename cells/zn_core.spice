* zn_core conveyor with its current array
.subckt zn_core VDD VSS Y X NRX OUT PD PDB ON4 ON3 ON2 ON1 ON0 ONB4 ONB3 ONB2 ONB1 ONB0 GP GN A B KP

* input followers
* MN1 and MN2 sit in isolated p-wells with their bulk on their source, because body effect would cost
* several percent of follower gain. XFN has one too, for headroom. Every other NMOS keeps its bulk on VSS.
XMN1 KN Y A A sg13_hv_nmos w=2.4u l=2.8u $ Vgs matches MP2 Vsg at 8/1 um, so X sits on Y; 2.7 mV sigma VT, 0.6 % of Rx
XKN PIN B KN VSS sg13_hv_nmos w=3u l=1u $ gate on B holds MN1 Vds constant, so its gds costs no gain; wide, so that MN1 keeps 50 mV at 0.39 MHz
XAC A VCN AS VSS sg13_hv_nmos w=32u l=2u ng=4 $ sink cascode at an eighth of the sinks' density, so that AS clears the sinks' Vdsat at 0.39 MHz
XMA1 AS NRX VSS VSS sg13_hv_nmos w=16u l=8u ng=2 $ NRX unit, sink 1 of 2; 0.6 mV sigma VT, 0.4 % of Rx with XMA2
XMA2 AS NRX VSS VSS sg13_hv_nmos w=16u l=8u ng=2 $ NRX unit, sink 2 of 2
XMD PIN PIN VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ MN1 current reused as the PMOS bias line, wide for headroom
XMS B PVC VDD VDD sg13_hv_pmos w=32u l=4u ng=4 $ twice XVC2 feeds MP1, 0.40 mV sigma VT; wide, so that B leaves it 50 mV at 1.64 MHz and 3.0 V; from PIN, B and XKN would hold each other off at wake-up
XMP1 KP Y B B sg13_hv_pmos w=3.75u l=1u $ wide so Vsg matches MN2 Vgs at half current; scaled with MN2 to keep B low
XKP VSS A KP KP sg13_hv_pmos w=2.5u l=1u $ gate on A holds MP1 Vsd constant

* output followers
XMN2 FP B X X sg13_hv_nmos w=2.7u l=1.5u $ equal gm with MP2 keeps the pair linear, long for low gds; scaled with MP1
XMP2 FN A X X sg13_hv_pmos w=8u l=1u ng=2 $ wide, so that A stays above the sink's headroom at 3.0 V; 1.6 mV sigma VT

* PMOS reference, eight units
* Units of the array and reference run at about 0.32 V of Vdsat for AC matching, and are small
* so that the gate lines stay light. The NMOS units are 1.5/4.5 um (2.7 mV sigma VT), at twice the
* W/L of before, so that unit and cascode fit under OUT at 1.64 MHz and 3.0 V.
XRP1 FP GP VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ array unit
XRP2 FP GP VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ array unit
XRP3 FP GP VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ array unit
XRP4 FP GP VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ array unit
XRP5 FP GP VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ array unit
XRP6 FP GP VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ array unit
XRP7 FP GP VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ array unit
XRP8 FP GP VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ array unit

* PMOS gate-line loop
* Each loop sets half of the array path delay, which must equal the output mirror path delay at
* f_p so that the notch zero sits on the poles. The array gates hang behind the bit resistors,
* so the code changes little of the load that the follower sees in the loop.
XCP HP VCP FP VDD sg13_hv_pmos w=21u l=0.5u ng=3 $ density of the array cascodes at four NRX copies
XHP1 HPS NRX VSS VSS sg13_hv_nmos w=4u l=2u $ copy of the NRX diode, sink 1 of 4
XHP2 HPS NRX VSS VSS sg13_hv_nmos w=4u l=2u $ copy of the NRX diode, sink 2 of 4
XHP3 HPS NRX VSS VSS sg13_hv_nmos w=4u l=2u $ copy of the NRX diode, sink 3 of 4
XHP4 HPS NRX VSS VSS sg13_hv_nmos w=4u l=2u $ copy of the NRX diode, sink 4 of 4; the current moves the FP pole up
XHPC HP VCN HPS VSS sg13_hv_nmos w=28u l=1u ng=4 $ cascode keeps the loop's DC gain, else the array ratio reads 0.5 % low; XAC's density
XFP VSS HP GP GP sg13_hv_pmos w=48u l=0.5u ng=6 $ wide for gm at 7 uA and a low Vsg; bulk on GP, since body effect left HP no room at 3.0 V and 85 C
XCHP HP VDD cap_cmim w=14u l=14u $ 294 fF; with the gate of XFP it sets the crossover; 96 fF rang 20 % with XFP's well on GP, 216 fF 14 % at fast_hot with the bit resistors cut
XFS1 GP PIN VDD VDD sg13_hv_pmos w=8u l=2u $ follower bias, copy of MD, 1 of 4
XFS2 GP PIN VDD VDD sg13_hv_pmos w=8u l=2u $ follower bias, copy of MD, 2 of 4
XFS3 GP PIN VDD VDD sg13_hv_pmos w=8u l=2u $ follower bias, copy of MD, 3 of 4
XFS4 GP PIN VDD VDD sg13_hv_pmos w=8u l=2u $ follower bias, copy of MD, 4 of 4

* NMOS reference, eight units
XRN1 FN GN VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ array unit
XRN2 FN GN VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ array unit
XRN3 FN GN VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ array unit
XRN4 FN GN VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ array unit
XRN5 FN GN VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ array unit
XRN6 FN GN VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ array unit
XRN7 FN GN VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ array unit
XRN8 FN GN VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ array unit

* NMOS gate-line loop
XCN HN VCA FN VSS sg13_hv_nmos w=10u l=1u ng=2 $ long, so that HN's swing moves FN no more than the output moves the array's drains; at 10 um FN sits 80 mV under UN, which sets the array ratio near 1 and leaves the reference units 50 mV
XHN1 HNS PIN VDD VDD sg13_hv_pmos w=4u l=2u $ half of MD, 1 of 4
XHN2 HNS PIN VDD VDD sg13_hv_pmos w=4u l=2u $ half of MD, 2 of 4
XHN3 HNS PIN VDD VDD sg13_hv_pmos w=4u l=2u $ half of MD, 3 of 4
XHN4 HNS PIN VDD VDD sg13_hv_pmos w=4u l=2u $ half of MD, 4 of 4, about the PMOS loop's cascode current
XHNC HN VCP HNS VDD sg13_hv_pmos w=24u l=0.5u ng=3 $ cascode keeps the loop's DC gain, as XHPC does for the PMOS loop; wide for a low Vdsat
XFN VDD HN GN GN sg13_hv_nmos w=64u l=0.5u ng=8 $ wide for gm at 12 uA; isolated p-well with bulk on GN, since body effect left XHNC no room at 3.0 V and 85 C
XCHN HN VSS cap_cmim w=18u l=18u $ 486 fF; with the gate of XFN it sets the crossover; 96 fF rang 48 % and 384 fF 16 % at fast_hot once XFN lost its body effect and the bit resistors were cut
XFK1 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 1 of 12
XFK2 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 2 of 12
XFK3 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 3 of 12
XFK4 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 4 of 12
XFK5 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 5 of 12
XFK6 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 6 of 12
XFK7 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 7 of 12
XFK8 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 8 of 12
XFK9 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 9 of 12
XFK10 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 10 of 12
XFK11 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 11 of 12
XFK12 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, copy of the NRX diode, 12 of 12

* cascode bias
XBP VCP VCP VDD VDD sg13_hv_pmos w=1u l=7u $ long diode leaves the PMOS units about 0.1 V above Vdsat at 0.39 MHz, and FP room for MN2
XBPS VCP NRX VSS VSS sg13_hv_nmos w=4u l=2u $ one copy of the NRX diode
XBN VCN VCN VSS VSS sg13_hv_nmos w=1u l=3u $ with XBI's fixed current, AS clears the sinks' Vdsat by 50 mV at 0.39 MHz and XAC and XHPC keep 50 mV at 1.64 MHz
XBI VCN PD VDD VDD sg13_hv_pmos w=0.5u l=16u $ about 1.8 uA at 3.0 V, off in power-down; it lifts VCN where the NRX copy is in weak inversion
XBNS VCN VCP VDD VDD sg13_hv_pmos w=1u l=7u $ copy of XBP, so that VCN starts from NRX before the cascoded XVC1 conducts
XBA VCA VCA VM VSS sg13_hv_nmos w=5u l=0.5u $ replica of the array cascodes' density, so VCA tracks their Vgs
XBB VM VM VSS VSS sg13_hv_nmos w=40u l=1u ng=4 $ weak inversion puts UN near 0.5 V over the tuning range, between the units' Vdsat and OUT
XBAS VCA PVC VDD VDD sg13_hv_pmos w=8u l=2u $ copy of XVC2, one I_BRX
XVK PVC VCN VK VSS sg13_hv_nmos w=16u l=2u ng=2 $ half of XAC, so that XVC1's drain sits with XMA's
XVC1 VK NRX VSS VSS sg13_hv_nmos w=16u l=8u ng=2 $ NRX unit, 0.6 mV sigma VT; it sets MP1's current, so it must copy as XMA does
XVC2 PVC PVC VDD VDD sg13_hv_pmos w=16u l=4u ng=2 $ PMOS diode for MP1's current and the cascode bias, 0.56 mV sigma VT

* power-down clamps
XZ1 PIN PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ10 PVC PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ2 A PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ3 HP PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ4 GP PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ5 VCP PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ6 B PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ7 HN PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ8 GN PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ9 VCN PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ11 VCA PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current

* connect each bit's gates to the line, through its delay resistor, or to the rail
* Each bit's switch and rhigh resistor delay its gates so that every bit has the same array path
* delay at 1 MHz on the drawn core: 13.5 to 13.7 ns at typical for codes 1 to 16 (barray_delay on
* the extraction, signoff/zn_core.toml). The resistors were cut to 0.225 of their lengths (XRG0
* from 82.9 um), because the notch zero sat 0.8 % under f_p at typical with the present output
* stage; the zero moves about 0.15 % per ns of array delay. The drawn gate lines add wire capacitance
* behind each resistor that does not scale with the bit's weight, so the low bits' resistors are
* shorter than a scaling of the weight would give.
XSP0 SP0 ONB0 GP VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size
XSP1 SP1 ONB1 GP VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size
XSP2 SP2 ONB2 GP VDD sg13_hv_pmos w=1u l=0.5u $ 4 times the bit-0 unit width, so its resistance scales with the weight
XSP3 SP3 ONB3 GP VDD sg13_hv_pmos w=2u l=0.5u $ 8 times the bit-0 unit width, so its resistance scales with the weight
XSP4 SP4 ONB4 GP VDD sg13_hv_pmos w=4u l=0.5u $ 16 times the bit-0 unit width, so its resistance scales with the weight
XRG0 SP0 GP0 VSS rhigh w=0.5u l=18.66u $ bit 0 delay
XRG1 SP1 GP1 VSS rhigh w=0.5u l=13.25u $ bit 1 delay
XRG2 SP2 GP2 VSS rhigh w=0.5u l=8.49u $ bit 2 delay
XRG3 SP3 GP3 VSS rhigh w=0.5u l=4.72u $ bit 3 delay
XRG4 SP4 GP4 VSS rhigh w=0.5u l=2.3u $ bit 4 delay
XTP0 GP0 ON0 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XTP1 GP1 ON1 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XTP2 GP2 ON2 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XTP3 GP3 ON3 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XTP4 GP4 ON4 VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XSN0 SN0 ON0 GN VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size
XSN1 SN1 ON1 GN VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size
XSN2 SN2 ON2 GN VSS sg13_hv_nmos w=1u l=0.5u $ 4 times the bit-0 unit width, so its resistance scales with the weight
XSN3 SN3 ON3 GN VSS sg13_hv_nmos w=2u l=0.5u $ 8 times the bit-0 unit width, so its resistance scales with the weight
XSN4 SN4 ON4 GN VSS sg13_hv_nmos w=4u l=0.5u $ 16 times the bit-0 unit width, so its resistance scales with the weight
XRH0 SN0 GN0 VSS rhigh w=0.5u l=14.58u $ bit 0 delay
XRH1 SN1 GN1 VSS rhigh w=0.5u l=9.49u $ bit 1 delay
XRH2 SN2 GN2 VSS rhigh w=0.5u l=5.73u $ bit 2 delay
XRH3 SN3 GN3 VSS rhigh w=0.5u l=3.11u $ bit 3 delay
XRH4 SN4 GN4 VSS rhigh w=0.5u l=1.52u $ bit 4 delay
XTN0 GN0 ONB0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XTN1 GN1 ONB1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XTN2 GN2 ONB2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XTN3 GN3 ONB3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
XTN4 GN4 ONB4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current

* cascodes, one per bit
XCP0 OUT VCP UP0 VDD sg13_hv_pmos w=5u l=0.5u ng=1 $ 5 um a unit, gm well above the units' gds
XCP1 OUT VCP UP1 VDD sg13_hv_pmos w=10u l=0.5u ng=2 $ 5 um a unit, gm well above the units' gds
XCP2 OUT VCP UP2 VDD sg13_hv_pmos w=20u l=0.5u ng=4 $ 5 um a unit, gm well above the units' gds
XCP3 OUT VCP UP3 VDD sg13_hv_pmos w=40u l=0.5u ng=8 $ 5 um a unit, gm well above the units' gds
XCP4 OUT VCP UP4 VDD sg13_hv_pmos w=80u l=0.5u ng=16 $ 5 um a unit, gm well above the units' gds
XCN0 OUT VCA UN0 VSS sg13_hv_nmos w=5u l=0.5u ng=1 $ density of the reference cascode
XCN1 OUT VCA UN1 VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ density of the reference cascode
XCN2 OUT VCA UN2 VSS sg13_hv_nmos w=20u l=0.5u ng=4 $ density of the reference cascode
XCN3 OUT VCA UN3 VSS sg13_hv_nmos w=40u l=0.5u ng=8 $ density of the reference cascode
XCN4 OUT VCA UN4 VSS sg13_hv_nmos w=80u l=0.5u ng=16 $ density of the reference cascode

* PMOS units
XP0A UP0 GP0 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP1A UP1 GP1 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP1B UP1 GP1 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP2A UP2 GP2 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP2B UP2 GP2 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP2C UP2 GP2 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP2D UP2 GP2 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP3A UP3 GP3 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP3B UP3 GP3 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP3C UP3 GP3 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP3D UP3 GP3 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP3E UP3 GP3 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP3F UP3 GP3 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP3G UP3 GP3 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP3H UP3 GP3 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4A UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4B UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4C UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4D UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4E UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4F UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4G UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4H UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4I UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4J UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4K UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4L UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4M UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4N UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4O UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit
XP4P UP4 GP4 VDD VDD sg13_hv_pmos w=0.8u l=3.2u $ unit

* NMOS units
XN0A UN0 GN0 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN1A UN1 GN1 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN1B UN1 GN1 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN2A UN2 GN2 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN2B UN2 GN2 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN2C UN2 GN2 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN2D UN2 GN2 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN3A UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN3B UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN3C UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN3D UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN3E UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN3F UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN3G UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN3H UN3 GN3 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4A UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4B UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4C UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4D UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4E UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4F UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4G UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4H UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4I UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4J UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4K UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4L UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4M UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4N UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4O UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
XN4P UN4 GN4 VSS VSS sg13_hv_nmos w=1.5u l=4.5u $ unit
.ends zn_core
