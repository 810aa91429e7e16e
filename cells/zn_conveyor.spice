* zn_conveyor translinear follower
.subckt zn_conveyor VDD VSS Y X NRX PD PDB GP GN VCP VCN

* input followers
* Each NMOS with its source off VSS must be the kit's isolated HV NMOS in layout, since body effect
* would cost several percent of follower gain. It is simulated as sg13_hv_nmos with its bulk on its source.
XMN1 KN Y A A sg13_hv_nmos w=0.5u l=1.4u $ long and narrow so Vgs matches MP2 Vsg and X sits on Y
XKN PIN B KN KN sg13_hv_nmos w=1u l=1u $ gate on B holds MN1 Vds constant, so its gds costs no gain
XAC A VCN AS AS sg13_hv_nmos w=2u l=2u $ sink cascode, source near 0.2 V leaves room at Y = 1.4 V
XMA1 AS NRX VSS VSS sg13_hv_nmos w=4u l=2u $ copy of the NRX diode, sink 1 of 2
XMA2 AS NRX VSS VSS sg13_hv_nmos w=4u l=2u $ copy of the NRX diode, sink 2 of 2
XMD PIN PIN VDD VDD sg13_hv_pmos w=8u l=2u $ MN1 current reused as the PMOS bias line, wide for headroom
XMS B PVC VDD VDD sg13_hv_pmos w=8u l=2u $ twice XVC2 feeds MP1; from PIN, B and XKN would hold each other off at wake-up
XMP1 KP Y B B sg13_hv_pmos w=2.5u l=1u $ wide so Vsg matches MN2 Vgs at half current
XKP VSS A KP KP sg13_hv_pmos w=2.5u l=1u $ gate on A holds MP1 Vsd constant

* output followers
XMN2 FP B X X sg13_hv_nmos w=1.8u l=1.5u $ equal gm with MP2 keeps the pair linear, long for low gds
XMP2 FN A X X sg13_hv_pmos w=4u l=1u $ equal gm with MN2 keeps the square-law pair linear

* PMOS reference, eight units
XRP1 FP GP VDD VDD sg13_hv_pmos w=1u l=4u $ array unit
XRP2 FP GP VDD VDD sg13_hv_pmos w=1u l=4u $ array unit
XRP3 FP GP VDD VDD sg13_hv_pmos w=1u l=4u $ array unit
XRP4 FP GP VDD VDD sg13_hv_pmos w=1u l=4u $ array unit
XRP5 FP GP VDD VDD sg13_hv_pmos w=1u l=4u $ array unit
XRP6 FP GP VDD VDD sg13_hv_pmos w=1u l=4u $ array unit
XRP7 FP GP VDD VDD sg13_hv_pmos w=1u l=4u $ array unit
XRP8 FP GP VDD VDD sg13_hv_pmos w=1u l=4u $ array unit

* PMOS gate-line loop
XCP HP VCP FP VDD sg13_hv_pmos w=4u l=0.5u $ same current density as the array cascodes
XHP HP NRX VSS VSS sg13_hv_nmos w=4u l=2u $ one copy of the NRX diode
XFP VSS HP GP GP sg13_hv_pmos w=8u l=0.5u $ follower drives the array gates
XCHP HP VDD cap_cmim w=18u l=18u $ 0.5 pF makes HP the dominant pole of the gate-line loop, which rang without it
XFS GP PIN VDD VDD sg13_hv_pmos w=8u l=2u $ follower bias, copy of MD

* NMOS reference, eight units
XRN1 FN GN VSS VSS sg13_hv_nmos w=1.5u l=6u $ array unit
XRN2 FN GN VSS VSS sg13_hv_nmos w=1.5u l=6u $ array unit
XRN3 FN GN VSS VSS sg13_hv_nmos w=1.5u l=6u $ array unit
XRN4 FN GN VSS VSS sg13_hv_nmos w=1.5u l=6u $ array unit
XRN5 FN GN VSS VSS sg13_hv_nmos w=1.5u l=6u $ array unit
XRN6 FN GN VSS VSS sg13_hv_nmos w=1.5u l=6u $ array unit
XRN7 FN GN VSS VSS sg13_hv_nmos w=1.5u l=6u $ array unit
XRN8 FN GN VSS VSS sg13_hv_nmos w=1.5u l=6u $ array unit

* NMOS gate-line loop
XCN HN VCN FN FN sg13_hv_nmos w=4u l=0.5u $ same current density as the array cascodes
XHN HN PIN VDD VDD sg13_hv_pmos w=4u l=2u $ half of MD
XFN VDD HN GN GN sg13_hv_nmos w=8u l=0.5u $ follower drives the array gates
XCHN HN VSS cap_cmim w=18u l=18u $ 0.5 pF makes HN the dominant pole of the gate-line loop
XFK1 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, sink 1 of 2
XFK2 GN NRX VSS VSS sg13_hv_nmos w=4u l=2u $ follower bias, sink 2 of 2

* cascode bias
XBP VCP VCP VDD VDD sg13_hv_pmos w=1u l=4u $ long diode puts FP about 0.5 V under VDD
XBPS VCP NRX VSS VSS sg13_hv_nmos w=4u l=2u $ one copy of the NRX diode
XBN VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=4u $ long diode keeps FN near 0.35 V
XBNS VCN PVC VDD VDD sg13_hv_pmos w=4u l=2u $ copy of XVC2, one I_BRX
XVC1 PVC NRX VSS VSS sg13_hv_nmos w=4u l=2u $ one bench-diode copy; VCN taken from PIN would hold the sink cascode off at wake-up
XVC2 PVC PVC VDD VDD sg13_hv_pmos w=4u l=2u $ PMOS diode for the cascode bias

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
.ends zn_conveyor
