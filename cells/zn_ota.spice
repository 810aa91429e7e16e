* zn_ota transconductor

.subckt zn_ota VDD VSS INP INN Z ZC NGM PD PDB

* tail bias from NGM
* The cascode takes its gate from INP, which sits on VREF in the filter. Without it, XMptd carried about 0.1 %
* more than XMref's channel current at 3.6 V, the leakage of a drain 1.7 V above its gate.
XMref   cref  NGM   VSS VSS sg13_hv_nmos w=4.5u l=18u $ copy of the 4.5/18 um bias diode, takes I_BGM; 0.78 mV sigma VT, 0.5 % of current with XMGD near 0.35 V of overdrive
XMrefc  ptail INP   cref  VSS sg13_hv_nmos w=8u l=0.5u $ cascode from VREF holds XMref's drain near 1 V, as XMGD's, instead of 1 V below VDD
XMptd   ptail ptail VDD VDD sg13_hv_pmos w=4u l=4u $ tail reference, one tail finger; 1.1 mV sigma VT
XMtail  tail  ptail VDD VDD sg13_hv_pmos w=32u l=4u ng=8 $ eight fingers give the 1:8 tail, 0.6 % sigma of tail current with XMptd, small enough to charge within 0.3 us at wake-up

* input pair
* Bulk is tied to the common source, which removes body effect from the slow_cold headroom.
XMinp   na INP tail tail sg13_hv_pmos w=25u l=0.5u ng=5 $ gm/Id near 20 at the low end, so 2 uA DC costs under 6 % gm; wider saves tail current but adds delay at na
XMinn   nb INN tail tail sg13_hv_pmos w=25u l=0.5u ng=5 $ matches XMinp

* cascode bias
XMbn    vbn ptail VDD VDD sg13_hv_pmos w=2u l=4u $ half a tail finger, I_BGM/2
XMbnt   vnt vbn   VSS VSS sg13_hv_nmos w=0.5u l=12u $ runs in triode; its Vds, a little over the mirror's Vdsat, tracks it with current
XMbnd   vbn vbn   vnt VSS sg13_hv_nmos w=0.5u l=0.9u $ cascode replica at the current density of XMcna
XMbp    vbp NGM   VSS VSS sg13_hv_nmos w=2.25u l=18u $ half a bias-diode copy, I_BGM/2
XMbpd   vbp vbp   VDD VDD sg13_hv_pmos w=0.5u l=4.5u $ W/L of 1/9 at I_BGM/2 splits the headroom between the PMOS mirrors and their cascodes

* NMOS diodes, wide-swing
XMcna   na  vbn sna VSS sg13_hv_nmos w=2u l=0.45u $ twice the mirror width for a small overdrive
XMna    sna na  VSS VSS sg13_hv_nmos w=1u l=0.65u $ mirror unit; 8.7 mV sigma VT, about 4 % of gain a unit, since the gain error falls with L at a given current
XMcnb   nb  vbn snb VSS sg13_hv_nmos w=2u l=0.45u $ as XMcna
XMnb    snb nb  VSS VSS sg13_hv_nmos w=1u l=0.65u $ as XMna

* NMOS outputs
XMoza   sza na  VSS VSS sg13_hv_nmos w=3u l=0.65u ng=3 $ three mirror units, K = 3
XMcza   Z   vbn sza VSS sg13_hv_nmos w=6u l=0.45u ng=3 $ three cascode units
XMozb   szb nb  VSS VSS sg13_hv_nmos w=3u l=0.65u ng=3 $ as XMoza
XMczb   ZC  vbn szb VSS sg13_hv_nmos w=6u l=0.45u ng=3 $ as XMcza

* crossover copies
XMxa    sxa na  VSS VSS sg13_hv_nmos w=1u l=0.65u $ one mirror unit
XMcxa   pa  vbn sxa VSS sg13_hv_nmos w=2u l=0.45u $ one cascode unit
XMxb    sxb nb  VSS VSS sg13_hv_nmos w=1u l=0.65u $ as XMxa
XMcxb   pb  vbn sxb VSS sg13_hv_nmos w=2u l=0.45u $ as XMcxa

* PMOS diodes, wide-swing
XMcpa   pa  vbp spa VDD sg13_hv_pmos w=8u l=0.4u $ four times the mirror width, so that XMpa keeps 50 mV at the low end
XMpa    spa pa  VDD VDD sg13_hv_pmos w=2u l=0.6u $ mirror unit; 4.1 mV sigma VT, about 1.7 % of gain a unit; the length also lifts Vsg for XMcpa at the top of the range
XMcpb   pb  vbp spb VDD sg13_hv_pmos w=8u l=0.4u $ as XMcpa
XMpb    spb pb  VDD VDD sg13_hv_pmos w=2u l=0.6u $ as XMpa

* PMOS outputs
XMopb   spz  pb  VDD VDD sg13_hv_pmos w=6u l=0.6u ng=3 $ three mirror units, K = 3
XMcpz   Z    vbp spz  VDD sg13_hv_pmos w=24u l=0.4u ng=3 $ three cascode units
XMopa   spzc pa  VDD VDD sg13_hv_pmos w=6u l=0.6u ng=3 $ as XMopb
XMcpzc  ZC   vbp spzc VDD sg13_hv_pmos w=24u l=0.4u ng=3 $ as XMcpz

* power-down clamps
XSptail ptail PDB VDD VDD sg13_hv_pmos w=1u l=0.5u $ minimum-size switch, only holds a gate line
XSvbp   vbp   PDB VDD VDD sg13_hv_pmos w=1u l=0.5u $ as XSptail
XSpa    pa    PDB VDD VDD sg13_hv_pmos w=1u l=0.5u $ as XSptail
XSpb    pb    PDB VDD VDD sg13_hv_pmos w=1u l=0.5u $ as XSptail
XSvbn   vbn   PD  VSS VSS sg13_hv_nmos w=1u l=0.5u $ minimum-size switch, only holds a gate line
XSna    na    PD  VSS VSS sg13_hv_nmos w=1u l=0.5u $ as XSvbn
XSnb    nb    PD  VSS VSS sg13_hv_nmos w=1u l=0.5u $ as XSvbn

.ends zn_ota
