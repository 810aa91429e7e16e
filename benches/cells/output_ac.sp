zn_output gain and input impedance
.include ../../cells/zn_output.spice
vdd vdd 0 {vdd}
ifix vdd nfix 5u
xdn nfix nfix 0 0 sg13_hv_nmos w=4u l=2u
vpd pd 0 0
vpdb pdb 0 {vdd}
is 0 s dc 2u ac 1
cs s 0 0.5p
vout out 0 1.0
xdut vdd 0 s out nfix pd pdb zn_output
.control
op
let vs = v(s)
let vg = v(xdut.g)
let iout = i(vout)
echo "s_v = $&vs"
echo "g_v = $&vg"
echo "out_dc_ua = $&iout"
let isup = -i(vdd)*1e6
echo "supply_ua = $&isup"
ac dec 50 10k 100meg
let g = i(vout)
let gm = mag(g)
let zs = mag(v(s))
meas ac gain_low find gm at=100k
meas ac zs_low find zs at=100k
meas ac zs_4m find zs at=4meg
meas ac f3db when gm=0.7071 fall=1
.endc
.end
