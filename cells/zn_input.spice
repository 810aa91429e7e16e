* zn_input common-gate input stage
.subckt zn_input VDD VSS IN Z NFIX PD PDB

* PMOS bias line from the fixed reference
* Stack unit devices for the quarter copies, so that the source into Z keeps the unit's systematic error and the sink's.
XMN1A PB NFIX N1C VSS sg13_hv_nmos w=4u l=2u ng=1 $ four NFIX units in series, 1.25 uA, 32 um2 for 1.2 mV sigma VT
XMN1B N1C NFIX N1B VSS sg13_hv_nmos w=4u l=2u ng=1 $ second of the four
XMN1C N1B NFIX N1A VSS sg13_hv_nmos w=4u l=2u ng=1 $ third of the four
XMN1D N1A NFIX VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ fourth of the four
XMPBA PB PB PBA VDD sg13_hv_pmos w=4u l=2u ng=1 $ two half PMOS units in series, a quarter unit diode, 16 um2 for 1.1 mV sigma VT
XMPBB PBA PB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ second of the two
XMPBOFF PB PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PB to VDD in power-down

* PMOS cascode gate
XMN2 PC NFIX VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ quarter copy, 1.25 uA into the cascode bias diode
XMPC PC PC VDD VDD sg13_hv_pmos w=1u l=8u ng=1 $ a thirty-second of the unit's W/L at a quarter of its current, leaves the sources about 0.4 V of Vds
XMPCOFF PC PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PC to VDD in power-down

* source into Z, matched to the sink at IN
XMPS1 D1 PB VDD VDD sg13_hv_pmos w=32u l=2u ng=8 $ four units, 20 uA, so that the common-gate device keeps 7 uA at 12 uA of input
XMPS2 Z PC D1 VDD sg13_hv_pmos w=16u l=1u ng=4 $ cascode keeps the output resistance at Z high

* sink at IN, from PB like the source, so that both come up together at wake-up
XMPN DN PB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ half PMOS unit, 2.5 uA; with XMNB 0.6 uA of sigma between source and sink
XMPNC NB PC DN VDD sg13_hv_pmos w=2u l=1u $ cascode, same Vds as the source devices
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 $ half NMOS unit diode, at the Vds of the sink
XMNBOFF NB PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the sink off in power-down
XMNS IN NB VSS VSS sg13_hv_nmos w=16u l=2u ng=8 $ eight half units, 20 uA; IN sits near V(NB)

* common-gate device
XMCG Z VCG IN VSS sg13_hv_nmos w=40u l=0.5u ng=8 $ about 300 uS at 18 uA, input pole near 16 MHz with 5.3 pF at IN

* gate bias: replica of the common-gate device on a replica of the sink
XMPR VCG PB VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ quarter unit source, 1.25 uA
XMCR VCG VCG VR2 VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 $ a sixteenth of XMCG at a sixteenth of the bias current
XMSR VR2 VR2 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ quarter unit diode at a quarter current, sets IN at V(NB)
XMVCGOFF VCG PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the common-gate device off in power-down

* photocurrent in power-down
* Run it into a diode rather than to VSS, so that IN rests near its working level and the photodiode
* capacitance draws little charge out of Z at wake-up.
XMINOFF IN PD DI VSS sg13_hv_nmos w=4u l=0.45u $ closes in power-down
XMIND DI DI VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ unit diode, near V(NB) at a few uA of photocurrent
.ends zn_input
