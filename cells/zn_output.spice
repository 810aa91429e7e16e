* zn_output inverting output mirror with a held input
.subckt zn_output VDD VSS S OUT NFIX PD PDB

* PMOS bias line from the fixed reference
XMN1 PB NFIX VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ unit copy of NFIX, 5 uA
XMPB PB PB VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ PMOS unit diode
XMPBOFF PB PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PB to VDD in power-down

* PMOS cascode gate
XMN2 PC NFIX VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ 5 uA into the cascode bias diode
XMPC PC PC VDD VDD sg13_hv_pmos w=2u l=4u ng=1 $ W/L a sixteenth of the unit, leaves the sources about 0.4 V
XMPCOFF PC PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PC to VDD in power-down

* NMOS cascode gate and follower gate
XMPR1 VBC PB VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ unit source, 5 uA
XMBC VBC VBC VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ narrow diode puts the mirror drains about 0.35 V up
XMBCOFF VBC PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulls VBC down in power-down
XMPR2 VBF PB VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ unit source, 5 uA
XMBF VBF VBF VSS VSS sg13_hv_nmos w=40u l=1u ng=4 $ wide diode near threshold sets S about 1.3 V
XMBFOFF VBF PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulls VBF down in power-down

* standing current into S, keeps the input device on for negative signals
XMS1 DS PB VDD VDD sg13_hv_pmos w=64u l=2u ng=16 $ eight units, 40 uA
XMS2 S PC DS VDD sg13_hv_pmos w=32u l=1u ng=8 $ cascode

* flipped follower holding S
XMF GF VBF S S sg13_hv_pmos w=48u l=0.5u ng=12 $ wide and short for gm at 20 uA; bulk on S so its threshold has no body term
XMFSW G PDB GF VSS sg13_hv_nmos w=8u l=0.45u $ opens in power-down, else the follower drains S into G
XMFS DF NFIX VSS VSS sg13_hv_nmos w=24u l=2u ng=6 $ six units, 30 uA through the follower, which the standing current at OUT follows
XMFC G VBC DF VSS sg13_hv_nmos w=24u l=1u ng=6 $ cascode, so the follower current does not move with G
XMGOFF G PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ turns the mirror off in power-down

* input and output of the 1:1 mirror, each with its cascode
XMIN DI G VSS VSS sg13_hv_nmos w=48u l=3u ng=8 $ 10 uA standing plus signal; 144 um2 for matching, its gate capacitance is the loop's dominant pole
XMCI S VBC DI VSS sg13_hv_nmos w=16u l=1u ng=4 $ input cascode, same drain voltage as the output side
XMOUT DO G VSS VSS sg13_hv_nmos w=48u l=3u ng=8 $ copy of XMIN
XMCO OUT VBC DO VSS sg13_hv_nmos w=16u l=1u ng=4 $ output cascode, copy of XMCI

* standing source at OUT: the next stage's mirror takes 30 uA with no signal, 12 uA or more at the corners with 12 uA in
XMO1 DP PB VDD VDD sg13_hv_pmos w=64u l=2u ng=16 $ eight units, 40 uA, 10 uA of it balances the mirror's standing current
XMO2 OUT PC DP VDD sg13_hv_pmos w=32u l=1u ng=8 $ cascode for output resistance
.ends zn_output
