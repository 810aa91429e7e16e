* zn_input common-gate input stage
.subckt zn_input VDD VSS IN Z NFIX PD PDB

* PMOS bias line from the fixed reference
XMN1 PB NFIX VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ quarter copy of NFIX, 1.25 uA
XMPB PB PB VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ quarter unit diode; its offset moves source and sink alike
XMPBOFF PB PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PB to VDD in power-down

* PMOS cascode gate
XMN2 PC NFIX VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ quarter copy, 1.25 uA into the cascode bias diode
XMPC PC PC VDD VDD sg13_hv_pmos w=1u l=8u ng=1 $ a thirty-second of the unit's W/L at a quarter of its current, leaves the sources about 0.4 V of Vds
XMPCOFF PC PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PC to VDD in power-down

* source into Z, matched to the sink at IN
XMPS1 D1 PB VDD VDD sg13_hv_pmos w=48u l=2u ng=12 $ six units, 30 uA, so that the common-gate device keeps 4 uA at 12 uA of input at slow_cold
XMPS2 Z PC D1 VDD sg13_hv_pmos w=24u l=1u ng=6 $ cascode keeps the output resistance at Z high

* sink at IN, from a PMOS unit of its own so that it tracks the source into Z
XMPN DN PB VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ PMOS unit, 5 uA
XMPNC NB PC DN VDD sg13_hv_pmos w=4u l=1u $ cascode, same Vds as the source devices
XMNB NB NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ NMOS unit diode, at the Vds of the sink
XMNBOFF NB PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the sink off in power-down
XMNS IN NB VSS VSS sg13_hv_nmos w=24u l=2u ng=6 $ six units, 30 uA; IN sits near V(NB)

* common-gate device
XMCG Z VCG IN VSS sg13_hv_nmos w=40u l=0.5u ng=8 $ about 400 uS at 28 uA, input pole near 12 MHz with 5.3 pF at IN

* gate bias: replica of the common-gate device on a replica of the sink
XMPR VCG PB VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ quarter unit source, 1.25 uA
XMCR VCG VCG VR2 VSS sg13_hv_nmos w=1.67u l=0.5u ng=1 $ a twenty-fourth of XMCG at a twenty-fourth of the bias current
XMSR VR2 VR2 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ quarter unit diode at a quarter current, sets IN at V(NFIX)
XMVCGOFF VCG PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the common-gate device off in power-down
XMINOFF IN PD VSS VSS sg13_hv_nmos w=4u l=0.45u $ takes the photocurrent to VSS in power-down
.ends zn_input
