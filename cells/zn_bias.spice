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
XMND2 NB2 NRX VSS VSS sg13_hv_nmos w=16u l=8u $ NRX unit, off during the wake boost
XMND3 NB3 NRX VSS VSS sg13_hv_nmos w=16u l=8u $ NRX unit, off during the wake boost
XMBS2 NRX BSW NB2 VSS sg13_hv_nmos w=2u l=0.45u $ drain switch, a few mV at 3 uA
XMBS3 NRX BSW NB3 VSS sg13_hv_nmos w=2u l=0.45u $ drain switch
XMNOFF NRX PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds NRX low in power-down

* boost switch gate: low while BOOST is high, then let up slowly
* The unit switches close as BSW ramps, so the boost ends as a ramp and does not kick the conveyor.
XMBD BSW BOOST VSS VSS sg13_hv_nmos w=1u l=0.45u $ opens the unit switches at once
XMBU BSW BOOST VDD VDD sg13_hv_pmos w=0.5u l=8u $ weak pull-up, ends the boost as a ramp
XCB BSW VSS cap_cmim w=28u l=28u $ 1.2 pF sets the ramp with XMBU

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

* PMOS line for the wake timer, cut once BOOST has fallen
XMTN PT NFIX TG VSS sg13_hv_nmos w=4u l=2u ng=1 $ one NFIX unit
XMTG TG BOOST VSS VSS sg13_hv_nmos w=2u l=0.45u $ cuts the line when BOOST falls
XMTP PT PT VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ PMOS unit diode
XMTOFF PT PDB VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PT up in power-down
XMTQ PT BOOST VDD VDD sg13_hv_pmos w=1u l=0.45u $ pulls PT up once the line is cut

* boost timer: about 0.9 us after PD falls
XMT2 T2 PT VDD VDD sg13_hv_pmos w=3u l=2u ng=1 $ three eighths of a unit
XCT2 T2 VSS cap_cmim w=26u l=26u $ 1 pF
XMT2R T2 PDI VSS VSS sg13_hv_nmos w=1u l=0.45u $ resets the timer in power-down, overrides XMT2K
XMB1P BOOST T2 VDD VDD sg13_hv_pmos w=1u l=0.45u $ threshold inverter, BOOST high until T2 crosses
XMB1N BOOST T2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ threshold inverter
* Latch T2 high, since the cut line no longer charges it and leakage would restart the boost.
XMT2K T2 BOOST VDD VDD sg13_hv_pmos w=0.5u l=4u $ weak, so that XMT2R resets it

* VREF: a resistor divider at 5/9 of VDD when awake, 0.4 MOhm seen from VREF, a weak diode divider always
XMRS VR9 PDI VDD VDD sg13_hv_pmos w=8u l=0.45u $ supply switch of the strong divider
XRV1 VR9 VR8 VSS rhigh w=0.5u l=62u $ nine equal 180 kOhm segments, 2 uA
XRV2 VR8 VR7 VSS rhigh w=0.5u l=62u $ strong divider
XRV3 VR7 VR6 VSS rhigh w=0.5u l=62u $ strong divider
XRV4 VR6 VREF VSS rhigh w=0.5u l=62u $ strong divider
XRV5 VREF VR4 VSS rhigh w=0.5u l=62u $ strong divider
XRV6 VR4 VR3 VSS rhigh w=0.5u l=62u $ strong divider
XRV7 VR3 VR2 VSS rhigh w=0.5u l=62u $ strong divider
XRV8 VR2 VR1 VSS rhigh w=0.5u l=62u $ strong divider
XRV9 VR1 VR0 VSS rhigh w=0.5u l=62u $ strong divider
XMRSN VR0 PDB VSS VSS sg13_hv_nmos w=4u l=0.45u $ ground switch, so the weak divider alone holds VREF in power-down
XCVR VREF VSS cap_cmim w=37u l=37u $ 2 pF against the OTA's input kick and the divider's noise
XMW1 W8 W8 VDD VDD sg13_hv_pmos w=32u l=1u ng=4 $ nine equal diodes below threshold, also 5/9 of VDD; wide enough to outrun the hot leakage of the held nodes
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
.ends zn_bias
