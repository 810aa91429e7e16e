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
XMbnt   vnt vbn   vrn VSS sg13_hv_nmos w=0.5u l=10.5u $ runs in triode; its Vds, a little over the mirror's Vdsat, tracks it with current
XMbnd   vbn vbn   vnt VSS sg13_hv_nmos w=0.5u l=0.9u $ cascode replica at the current density of XMcna
XMbp    vbp NGM   VSS VSS sg13_hv_nmos w=2.25u l=18u $ half a bias-diode copy, I_BGM/2
XMbpd   vbp vbp   vrp VDD sg13_hv_pmos w=0.5u l=4.5u $ W/L of 1/9 at I_BGM/2 splits the headroom between the PMOS mirrors and their cascodes

* NMOS diodes, wide-swing
XMcna   na  vbn sna VSS sg13_hv_nmos w=2u l=0.45u $ twice the mirror width for a small overdrive
XMna    sna na  dna VSS sg13_hv_nmos w=1u l=0.5u $ mirror unit, small area for the delay budget; 0.5 um lifts Vgs so that XMcna keeps 50 mV at the top of the range
XMcnb   nb  vbn snb VSS sg13_hv_nmos w=2u l=0.45u $ as XMcna
XMnb    snb nb  dnb VSS sg13_hv_nmos w=1u l=0.5u $ as XMna

* NMOS outputs
XMoza   sza na  dza VSS sg13_hv_nmos w=3u l=0.5u ng=3 $ three mirror units, K = 3
XMcza   Z   vbn sza VSS sg13_hv_nmos w=6u l=0.45u ng=3 $ three cascode units
XMozb   szb nb  dzb VSS sg13_hv_nmos w=3u l=0.5u ng=3 $ as XMoza
XMczb   ZC  vbn szb VSS sg13_hv_nmos w=6u l=0.45u ng=3 $ as XMcza

* crossover copies
XMxa    sxa na  dxa VSS sg13_hv_nmos w=1u l=0.5u $ one mirror unit
XMcxa   pa  vbn sxa VSS sg13_hv_nmos w=2u l=0.45u $ one cascode unit
XMxb    sxb nb  dxb VSS sg13_hv_nmos w=1u l=0.5u $ as XMxa
XMcxb   pb  vbn sxb VSS sg13_hv_nmos w=2u l=0.45u $ as XMcxa

* PMOS diodes, wide-swing
XMcpa   pa  vbp spa VDD sg13_hv_pmos w=6u l=0.4u $ three times the mirror width, so that XMpa keeps 50 mV at the low end
XMpa    spa pa  dpa VDD sg13_hv_pmos w=2u l=0.45u $ mirror unit, short for speed; 0.45 um lifts Vsg so that XMcpa keeps 50 mV at the top of the range
XMcpb   pb  vbp spb VDD sg13_hv_pmos w=6u l=0.4u $ as XMcpa
XMpb    spb pb  dpb VDD sg13_hv_pmos w=2u l=0.45u $ as XMpa

* PMOS outputs
XMopb   spz  pb  dpz VDD sg13_hv_pmos w=6u l=0.45u ng=3 $ three mirror units, K = 3
XMcpz   Z    vbp spz  VDD sg13_hv_pmos w=18u l=0.4u ng=3 $ three cascode units
XMopa   spzc pa  dpzc VDD sg13_hv_pmos w=6u l=0.45u ng=3 $ as XMopb
XMcpzc  ZC   vbp spzc VDD sg13_hv_pmos w=18u l=0.4u ng=3 $ as XMcpz

* power-down clamps
XSptail ptail PDB VDD VDD sg13_hv_pmos w=1u l=0.5u $ minimum-size switch, only holds a gate line
XSvbp   vbp   PDB VDD VDD sg13_hv_pmos w=1u l=0.5u $ as XSptail
XSpa    pa    PDB VDD VDD sg13_hv_pmos w=1u l=0.5u $ as XSptail
XSpb    pb    PDB VDD VDD sg13_hv_pmos w=1u l=0.5u $ as XSptail
XSvbn   vbn   PD  VSS VSS sg13_hv_nmos w=1u l=0.5u $ minimum-size switch, only holds a gate line
XSna    na    PD  VSS VSS sg13_hv_nmos w=1u l=0.5u $ as XSvbn
XSnb    nb    PD  VSS VSS sg13_hv_nmos w=1u l=0.5u $ as XSvbn

* source degeneration of the mirrors
* An NMOS unit carries four times I_BGM, 5 uA at 1 MHz, and drops 0.1 V on 20 kOhm of rppd, which takes the copy
* error of a mirror from the units' threshold spread to the resistors' (0.34 % a unit, 19 um2).
XRna  dna  VSS VSS rppd w=0.5u l=38.5u $ 20 kOhm, one unit
XRnb  dnb  VSS VSS rppd w=0.5u l=38.5u $ as XRna
XRza  dza  VSS VSS rppd w=1.5u l=38.5u $ three units in one, for the three mirror units of XMoza
XRzb  dzb  VSS VSS rppd w=1.5u l=38.5u $ as XRza
XRxa  dxa  VSS VSS rppd w=0.5u l=38.5u $ as XRna
XRxb  dxb  VSS VSS rppd w=0.5u l=38.5u $ as XRna
XRpa  VDD  dpa VSS rppd w=0.5u l=19.25u $ 10 kOhm, one PMOS unit; the PMOS units match twice as well as the NMOS ones, and the stack at Z keeps 50 mV at 3.0 V
XRpb  VDD  dpb VSS rppd w=0.5u l=19.25u $ as XRpa
XRpz  VDD  dpz VSS rppd w=1.5u l=19.25u $ three units in one, for XMopb
XRpzc VDD dpzc VSS rppd w=1.5u l=19.25u $ as XRpz
XRrn  vrn  VSS VSS rppd w=0.5u l=308u $ eight units at an eighth of the current, so that vbn rises with the mirrors' sources
XRrp  VDD  vrp VSS rppd w=0.5u l=154u $ the same for vbp, at the PMOS units' 10 kOhm
.ends zn_ota
