zn_input gain and input pole
.include ../../cells/zn_input.spice
vdd vdd 0 {vdd}
ifix vdd nfix 5u
xdn nfix nfix 0 0 sg13_hv_nmos w=4u l=2u
vpd pd 0 0
vpdb pdb 0 {vdd}
* photodiode: current into IN with its capacitance and leakage
ipd 0 in dc 2u ac 1
cpd in 0 5p
rpd in 0 100meg
vz z 0 1.65
xdut vdd 0 in z nfix pd pdb zn_input
.control
op
let vin = v(in)
let iz = -i(vz)
echo "in_v = $&vin"
echo "z_dc_ua = $&iz"
let isup = -i(vdd)*1e6
echo "supply_ua = $&isup"
ac dec 50 10k 100meg
let g = -i(vz)
let gm = mag(g)
meas ac gain_low find gm at=100k
meas ac f3db when gm=0.7071 fall=1
.endc
.end
