* zn_bias bias lines, power-down and wake-up
.subckt zn_bias VDD VSS IBGM IBRX PD NGM NRX NFIX VREF PDI PDB Z X S

* power-down buffers
XMI1P PDB PD VDD VDD sg13_hv_pmos w=2u l=0.45u $ PD inverter
XMI1N PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u $ PD inverter
XMI2P PDI PDB VDD VDD sg13_hv_pmos w=8u l=0.45u $ drives every block's switches
XMI2N PDI PDB VSS VSS sg13_hv_nmos w=4u l=0.45u $ drives every block's switches

* gm input: released in power-down so that the pin carries nothing
XMGSW IBGM PDB NGM VSS sg13_hv_nmos w=8u l=0.45u $ series switch, a few mV at 10 uA
XMGD NGM NGM VSS VSS sg13_hv_nmos w=4.5u l=18u $ NGM diode, 81 um2 for 0.78 mV sigma VT near 0.35 V of overdrive
XMGOFF NGM PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds NGM low in power-down

* NRX line: IBRX straight into three equal unit diodes
XMRSW IBRX PDB NRX VSS sg13_hv_nmos w=8u l=0.45u $ series switch
XMND1 NRX NRX VSS VSS sg13_hv_nmos w=16u l=8u $ NRX unit, W/L 2 at 128 um2 for 0.6 mV sigma VT
XMND2 NB2 NRX VSS VSS sg13_hv_nmos w=16u l=8u $ NRX unit
XMND3 NB3 NRX VSS VSS sg13_hv_nmos w=16u l=8u $ NRX unit
XMBS2 NRX PDB NB2 VSS sg13_hv_nmos w=2u l=0.45u $ drain switch, closed whenever awake; kept so that NRX stays as characterised
XMBS3 NRX PDB NB3 VSS sg13_hv_nmos w=2u l=0.45u $ drain switch, as XMBS2
XMNOFF NRX PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds NRX low in power-down

* fixed reference: the loop holds G at the Vgs of a unit at the unit current, and R sets that current
* The rppd resistor spreads 10 % over the process and hardly moves with temperature, and the supply does not
* enter, so the unit current spreads far less than (VDD - Vgs)/R on rhigh did. NFIX is a diode of its own,
* so that the gate load of the NFIX line stays out of the loop.
XMFSW PS PDI VDD VDD sg13_hv_pmos w=4u l=0.45u $ supply switch
XMFP1 PB PB PS PS sg13_hv_pmos w=2u l=8u $ PMOS diode of the resistor branch, long for output resistance
XMFP2 D PB PS PS sg13_hv_pmos w=2u l=8u $ one diode unit into XMFD
XMFP3 NFIX PB PS PS sg13_hv_pmos w=4u l=8u ng=2 $ two diode units into the NFIX diode
XMFD D G VSS VSS sg13_hv_nmos w=1u l=2u $ quarter NFIX unit at a quarter of the unit current; the loop sets its gate
XMFF PB D G VSS sg13_hv_nmos w=2u l=1u $ follower that drives G and the resistor
XRF G VSS VSS rppd w=0.5u l=1280u $ 670 kOhm carries a quarter of the unit current at the unit's Vgs
XCD D VSS cap_cmim w=18u l=18u $ 0.5 pF makes D the dominant pole of the loop
XMFN NFIX NFIX VSS VSS sg13_hv_nmos w=2u l=2u $ half an NFIX unit at half the unit current
XMFOFF NFIX PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds NFIX low in power-down
XMFGOFF G PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds G low in power-down
XMDOFF D PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the follower off in power-down

* start-up: lift D while G is low
* SU is set high in power-down and follows VDD up on a supply ramp, which starts the loop at once, and a weak pull-up
* restarts it from any later stop.
XMST PS SU D VSS sg13_hv_nmos w=0.5u l=2u $ follower from SU that lifts D and turns XMFF on
XMSS SU G VSS VSS sg13_hv_nmos w=4u l=1u $ clears SU once G is up
XMSU SU PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ sets SU in power-down
XCSU SU VDD cap_cmim w=10u l=10u $ 0.15 pF ties SU to VDD on a supply ramp
XMSW SU W8 VDD VDD sg13_hv_pmos w=32u l=1u ng=4 $ copy of XMW1, the weak divider's few nA, so the loop cannot rest in its zero state

* PMOS line for the wake timer, cut once WAKE has fallen
XMTN PT NFIX TG VSS sg13_hv_nmos w=4u l=2u ng=1 $ one NFIX unit
XMTG TG WAKE VSS VSS sg13_hv_nmos w=2u l=0.45u $ cuts the line when WAKE falls
XMTP PT PT VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ PMOS unit diode
XMTOFF PT PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PT up in power-down
XMTQ PT WAKE VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PT up once the line is cut

* wake timer: WAKE high in power-down and for about 0.9 us after PD falls
XMT2 T2 PT VDD VDD sg13_hv_pmos w=3u l=2u ng=1 $ three eighths of a unit
XCT2 T2 VSS cap_cmim w=21u l=21u $ 0.66 pF, ends the window about when zn_core comes up
XMT2R T2 PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ resets the timer in power-down, overrides XMT2K
XMB1P WAKE T2 VDD VDD sg13_hv_pmos w=1u l=0.45u $ threshold inverter, WAKE high until T2 crosses
XMB1N WAKE T2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ threshold inverter
* Latch T2 high, since the cut line no longer charges it and leakage would restart the window.
XMT2K T2 WAKE VDD VDD sg13_hv_pmos w=0.5u l=4u $ weak, so that XMT2R resets it
XMW0P WAKEB WAKE VDD VDD sg13_hv_pmos w=1u l=0.45u $ inverter, near minimum
XMW0N WAKEB WAKE VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ inverter

* ramp that ends the wake window slowly: low while WAKE is high, then let up
XMRD RAMP WAKE VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulls RAMP low at once
XMRU RAMP WAKE VDD VDD sg13_hv_pmos w=0.5u l=8u $ weak pull-up
XCR RAMP VSS cap_cmim w=40u l=40u $ 2.4 pF, so that C2 is let go over about 0.5 us

* VREF: a resistor divider at 5/9 of VDD, 0.4 MOhm seen from VREF when awake
* In power-down the two switches open and put nine 1 MOhm segments in series with the divider, four above
* and five below, so that VREF keeps its ratio on about 0.3 uA at typical. Subthreshold diodes alone carry too little at
* -20 C to hold VREF against the leakage of the held nodes.
XRE1 VDD VE3 VSS rhigh w=0.5u l=344u $ power-down extension, 1 MOhm segments
XRE2 VE3 VE2 VSS rhigh w=0.5u l=344u $ power-down extension
XRE3 VE2 VE1 VSS rhigh w=0.5u l=344u $ power-down extension
XRE4 VE1 VR9 VSS rhigh w=0.5u l=344u $ power-down extension
XMRS VR9 PDI VDD VDD sg13_hv_pmos w=8u l=0.45u $ supply switch, shorts the upper extension when awake
XRV1 VR9 VR8 VSS rhigh w=0.5u l=62u $ nine equal 180 kOhm segments, 2 uA
XRV2 VR8 VR7 VSS rhigh w=0.5u l=62u $ strong divider
XRV3 VR7 VR6 VSS rhigh w=0.5u l=62u $ strong divider
XRV4 VR6 VREF VSS rhigh w=0.5u l=62u $ strong divider
XRV5 VREF VR4 VSS rhigh w=0.5u l=62u $ strong divider
XRV6 VR4 VR3 VSS rhigh w=0.5u l=62u $ strong divider
XRV7 VR3 VR2 VSS rhigh w=0.5u l=62u $ strong divider
XRV8 VR2 VR1 VSS rhigh w=0.5u l=62u $ strong divider
XRV9 VR1 VR0 VSS rhigh w=0.5u l=62u $ strong divider
XMRSN VR0 PDB VSS VSS sg13_hv_nmos w=4u l=0.45u $ ground switch, shorts the lower extension when awake
XRE5 VR0 VF4 VSS rhigh w=0.5u l=344u $ power-down extension
XRE6 VF4 VF3 VSS rhigh w=0.5u l=344u $ power-down extension
XRE7 VF3 VF2 VSS rhigh w=0.5u l=344u $ power-down extension
XRE8 VF2 VF1 VSS rhigh w=0.5u l=344u $ power-down extension
XRE9 VF1 VSS VSS rhigh w=0.5u l=344u $ power-down extension

* VREF capacitor, left out during the wake window
* The OTA's input pair takes about 0.15 pC into VREF as its tail comes up. On 2 pF that is 40 mV, which the divider
* then removes with a 1.8 us time constant and the loop follows. Without the capacitor VREF recovers within
* 0.3 us, before zn_core is up, and the capacitor keeps its power-down level until it is joined again.
XCVR VC VSS cap_cmim w=37u l=37u $ 2 pF against the divider's noise
XMCP VREF PDI VC VSS sg13_hv_nmos w=2u l=0.45u $ joins the capacitor in power-down
XMCA VREF WAKEB VC VSS sg13_hv_nmos w=2u l=0.45u $ joins it again at the end of the window

* weak diode divider, always on; XMSW copies its top diode
XMW1 W8 W8 VDD VDD sg13_hv_pmos w=32u l=1u ng=4 $ nine equal diodes below threshold, also 5/9 of VDD
XMW2 W7 W7 W8 W8 sg13_hv_pmos w=32u l=1u ng=4 $ weak divider
XMW3 W6 W6 W7 W7 sg13_hv_pmos w=32u l=1u ng=4 $ weak divider
XMW4 VREF VREF W6 W6 sg13_hv_pmos w=32u l=1u ng=4 $ weak divider
XMW5 W4 W4 VREF VREF sg13_hv_pmos w=32u l=1u ng=4 $ weak divider
XMW6 W3 W3 W4 W4 sg13_hv_pmos w=32u l=1u ng=4 $ weak divider
XMW7 W2 W2 W3 W3 sg13_hv_pmos w=32u l=1u ng=4 $ weak divider
XMW8 W1 W1 W2 W2 sg13_hv_pmos w=32u l=1u ng=4 $ weak divider
XMW9 VSS VSS W1 W1 sg13_hv_pmos w=32u l=1u ng=4 $ weak divider

* hold switches on the capacitor nodes, open as soon as PD falls
XMHZ Z PDI VREF VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size, little charge and capacitance
XMHX X PDI VREF VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum size, each 0.1 pF at X costs 0.5 % of depth
XMHS S PDI VREF VSS sg13_hv_nmos w=0.5u l=0.45u $ S works at VREF too, set by the servo of zn_output

* C2 shorted through the wake window
* Z and S then move together while the input stage, the OTA and zn_output come up, and C2 keeps its charge
* until zn_core is up. The short opens on RAMP, so the loop takes up the last few tens of mV of C2 slowly.
XMZS Z RAMP S VDD sg13_hv_pmos w=10u l=0.45u $ wide, so that the wake-up currents through it leave tens of mV at most on C2
.ends zn_bias
