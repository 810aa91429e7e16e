* zn_output inverting output mirror with a held input
.subckt zn_output VDD VSS S OUT NFIX PD PDB VREF

* PMOS bias line from the fixed reference
XMN1A PB NFIX N1 VSS sg13_hv_nmos w=4u l=2u ng=1 $ two NFIX units in series, a half copy at 2.5 uA, so that PB settles within 0.4 us of wake-up
XMN1B N1 NFIX VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ second of the two
XMPB PB PB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ half unit diode; its offset moves both PMOS sources alike and leaves OUT's standing current
XMPBOFF PB PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PB to VDD in power-down

* PMOS cascode gate
XMN2 PC NFIX VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ quarter copy, 1.25 uA into the cascode bias diode
XMPC PC PC VDD VDD sg13_hv_pmos w=1u l=8u ng=1 $ a thirty-second of the unit's W/L at a quarter of its current, leaves the sources about 0.4 V
XMPCOFF PC PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PC to VDD in power-down

* NMOS cascode gate
XMPR1 VBC PB VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ quarter unit, 1.25 uA
XMBC VBC VBC VSS VSS sg13_hv_nmos w=0.8u l=18u ng=1 $ keeps the mirror drains about 70 mV above saturation with 14 uA into S at every corner
XMBCOFF VBC PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulls VBC down in power-down

* follower replica: half a finger of XMF at a twenty-fourth of its current
XMRS SR PB VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ quarter unit, 1.25 uA
XMFR GR VBF SR SR sg13_hv_pmos w=2u l=0.5u ng=1 $ half of one of the twelve fingers of XMF
XMGR GR GR VSS VSS sg13_hv_nmos w=1u l=10u ng=1 $ puts the replica's drain near G

* servo that sets VBF so that the replica source, and with it S, sits at VREF
XMAT TA PB VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ unit, 5 uA; a smaller tail raises Z_S at 1 MHz
XMA1 VBF SR TA TA sg13_hv_pmos w=2u l=2u ng=1 $ input pair, small so that its gate charge at wake-up moves VREF little; 3 mV sigma of offset at S
XMA2 DB VREF TA TA sg13_hv_pmos w=2u l=2u ng=1 $ other half of the input pair, equal to XMA1
XMA3 DB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ long load, adds little offset
XMA4 VBF DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ copy of XMA3
XCBF VBF VSS cap_cmim w=12u l=12u $ 0.2 pF, dominant pole of the servo and an AC ground for XMF
XMBFOFF VBF PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulls VBF down in power-down

* EN about 0.6 us after PD falls, once VBF has settled; held low in power-down
XMTES TE NFIX VSS VSS sg13_hv_nmos w=2u l=2u ng=1 $ half unit, 2.5 uA, discharges TE once NFIX is up
XMTER TE PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ sets TE in power-down
XCTE TE VSS cap_cmim w=18u l=18u $ 0.5 pF
XMEP EN TE VDD VDD sg13_hv_pmos w=2u l=0.45u $ inverter from TE to EN, near minimum, PMOS twice as wide for a balanced threshold
XMEN EN TE VSS VSS sg13_hv_nmos w=1u l=0.45u $ NMOS of the same inverter
XMBP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u $ inverter from EN to ENB, sized as the one before
XMBN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u $ NMOS of the same inverter

* standing current into S
XMS1 DS PB VDD VDD sg13_hv_pmos w=80u l=2u ng=20 $ ten units of the fixed reference, 50 uA nominal: the follower's 30 uA and the mirror's 20 uA
XMS2 S PC DS VDD sg13_hv_pmos w=40u l=1u ng=10 $ cascode
XMSD DS EN VSS VDD sg13_hv_pmos w=2u l=0.45u $ takes the source current to VSS until EN

* flipped follower holding S
XMF GF VBF S S sg13_hv_pmos w=48u l=0.5u ng=12 $ wide and short for gm at 30 uA; bulk on S so its threshold has no body term
XMFSW G EN GF VSS sg13_hv_nmos w=8u l=0.45u $ closes at EN
XMFS DF NFIX VSS VSS sg13_hv_nmos w=24u l=2u ng=6 $ six units, 30 uA through the follower, which the standing current at OUT follows
XMFC G VBC DF VSS sg13_hv_nmos w=24u l=1u ng=6 $ cascode, so the follower current does not move with G
XMFD DF EN VDD VDD sg13_hv_pmos w=2u l=0.45u $ feeds the sink from VDD until EN
XMGOFF G ENB VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the mirror off until EN

* input and output of the 1:1 mirror, each with its cascode
XMIN DI G VSS VSS sg13_hv_nmos w=14u l=7u ng=2 $ 20 uA standing plus signal; 98 um2 at gm/Id near 4 for 0.28 % of gain sigma with the delay of a 24 by 6 um pair
XMCI S VBC DI VSS sg13_hv_nmos w=32u l=1u ng=8 $ input cascode, same drain voltage as the output side
XMOUT DO G VSS VSS sg13_hv_nmos w=14u l=7u ng=2 $ copy of XMIN
XCG G VSS cap_cmim w=18.6u l=18.6u $ 0.52 pF on the mirror gate: the path delay then matches the array path at the zero, and the inductive part of Z_S, which sets the notch depth, grows by half
XMCO OUT VBC DO VSS sg13_hv_nmos w=32u l=1u ng=8 $ output cascode, wide for a small saturation voltage at the lowest OUT

* standing source at OUT, 45 uA less the mirror's 20 uA standing current
XMO1 DP PB VDD VDD sg13_hv_pmos w=72u l=2u ng=18 $ nine units of the fixed reference, 45 uA nominal; OUT keeps about 25 uA, and 8 uA at the 11 uA input peak of the thd bench at slow_hot, where seven units left it 0.02 uA
XMO2 OUT PC DP VDD sg13_hv_pmos w=36u l=1u ng=9 $ cascode for output resistance
XMOD DP TN VSS VSS sg13_hv_nmos w=2u l=0.45u $ takes the source current to VSS until TN has fallen

* TN: held at VDD until EN, then a ramp down that hands the standing current to OUT about 1 us later
XMTNR TN EN VDD VDD sg13_hv_pmos w=1u l=0.45u $ near minimum, holds TN at VDD until EN and carries no current after
XMTNS TN NFIX VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ quarter unit, 1.25 uA
XCTN TN VSS cap_cmim w=18u l=18u $ 0.5 pF, about 2.5 V/us

* OUT held at VSS until TN is down, so that the wake-up of the loop does not reach the next stage
XMCL OUT TN VSS VSS sg13_hv_nmos w=2u l=0.45u $ holds OUT at VSS until TN is down; small, since its off capacitance sits at OUT
.ends zn_output
