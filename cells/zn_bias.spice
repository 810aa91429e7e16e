* zn_bias bias lines, power-down and wake-up
.subckt zn_bias VDD VSS IBGM IBRX PD NGM NRX NFIX VREF PDI PDB Z X S

* power-down buffers
XMI1P PDB PD VDD VDD sg13_hv_pmos w=2u l=0.45u $ PD inverter
XMI1N PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ PD inverter
XMI2P PDI PDB VDD VDD sg13_hv_pmos w=8u l=0.45u $ drives every block's switches
XMI2N PDI PDB VSS VSS sg13_hv_nmos w=4u l=0.45u $ drives every block's switches

* gm input: released in power-down so that the pin carries nothing
XMGSW IBGM PDB NGM VSS sg13_hv_nmos w=8u l=0.45u $ series switch, a few mV at 10 uA
XMGD NGM NGM VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ NGM unit diode
XMGOFF NGM PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds NGM low in power-down

* Rx input
XMRSW IBRX PDB NRX0 VSS sg13_hv_nmos w=8u l=0.45u $ series switch
XMRD NRX0 NRX0 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ input unit diode
XMROFF NRX0 PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds NRX0 low in power-down
XMRM PRX NRX0 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ 1:1 copy into the PMOS diode
XMRP PRX PRX VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ PMOS diode
XMRPOFF PRX PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PRX up in power-down

* NRX line: one unit always, two more during the wake boost
XMRU NRX PRX VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ 1:1 back into the NRX diode
XMRB1 NRX PRX SB VDD sg13_hv_pmos w=8u l=2u ng=2 $ boost unit
XMRB2 NRX PRX SB VDD sg13_hv_pmos w=8u l=2u ng=2 $ boost unit
XMSB SB BSW VDD VDD sg13_hv_pmos w=8u l=0.45u $ source switch of the boost units, a few mV when on
XMND NRX NRX VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ NRX unit diode
XMNOFF NRX PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds NRX low in power-down

* boost switch gate: low while BOOST is high, then let up slowly
XMBD BSW BOOST VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulls the switch on at once
XMBU BSW BOOST VDD VDD sg13_hv_pmos w=0.5u l=8u $ weak pull-up, ends the boost as a ramp
XCB BSW VSS cap_cmim w=28u l=28u $ 1.2 pF sets the ramp with XMBU, away from PRX so that it does not slow the wake-up

* fixed reference, 5 uA from a kit resistor
XMFSW RF PDI VDD VDD sg13_hv_pmos w=4u l=0.45u $ supply switch
XRF RF NFIX VSS rhigh w=0.5u l=170u $ 500 kOhm: (VDD - Vgs)/R is 5 uA at typical
XMFD NFIX NFIX VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ NFIX unit diode
XMFOFF NFIX PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds NFIX low in power-down

* PMOS line for the wake timers
XMTN PT NFIX VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ 5 uA
XMTP PT PT VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ PMOS unit diode
XMTOFF PT PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PT up in power-down

* boost timer: about 0.9 us after PD falls
XMT2 T2 PT VDD VDD sg13_hv_pmos w=3u l=2u ng=1 $ three eighths of a unit, 1.9 uA
XCT2 T2 VSS cap_cmim w=26u l=26u $ 1 pF
XMT2R T2 PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ resets the timer in power-down
XMB1P BOOST T2 VDD VDD sg13_hv_pmos w=1u l=0.45u $ threshold inverter, BOOST high until T2 crosses
XMB1N BOOST T2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ threshold inverter

* VREF: a strong divider when awake, a weak one always
XMRS VR4 PDI VDD VDD sg13_hv_pmos w=8u l=0.45u $ supply switch of the strong divider
XMV1 VR3 VR3 VR4 VR4 sg13_hv_pmos w=6u l=2u $ four equal diodes put VREF at VDD/2, 2 uA
XMV2 VREF VREF VR3 VR3 sg13_hv_pmos w=6u l=2u $ strong divider
XMV3 VR1 VR1 VREF VREF sg13_hv_pmos w=6u l=2u $ strong divider
XMV4 VR0 VR0 VR1 VR1 sg13_hv_pmos w=6u l=2u $ strong divider
XMRSN VR0 PDB VSS VSS sg13_hv_nmos w=4u l=0.45u $ ground switch, so the weak divider alone holds VREF in power-down
XCVR VREF VSS cap_cmim w=26u l=26u $ 1 pF against the OTA's input kick
XMW1 W5 W5 VDD VDD sg13_hv_pmos w=2u l=1u $ six equal diodes near threshold, 15 nA at typical and 0.4 uA at fast_hot
XMW2 W4 W4 W5 W5 sg13_hv_pmos w=2u l=1u $ weak divider
XMW3 VREF VREF W4 W4 sg13_hv_pmos w=2u l=1u $ weak divider, VDD/2
XMW4 W2 W2 VREF VREF sg13_hv_pmos w=2u l=1u $ weak divider
XMW5 W1 W1 W2 W2 sg13_hv_pmos w=2u l=1u $ weak divider
XMW6 VSS VSS W1 W1 sg13_hv_pmos w=2u l=1u $ weak divider

* hold switches on the capacitor nodes, open as soon as PD falls
XMHZ Z PDI VREF VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size, little charge and capacitance
XMHX X PDI VREF VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size, each 0.1 pF at X costs 0.5 % of depth
XMHS S PDI VREF VSS sg13_hv_nmos w=0.5u l=0.45u $ S works at VDD/2 too, set by the servo of zn_output
.ends zn_bias
