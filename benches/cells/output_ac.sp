zn_output gain, input impedance and saturation margin
.include ../../cells/zn_output.spice
vdd vdd 0 {vdd}
ifix vdd nfix 5u
xdn nfix nfix 0 0 sg13_hv_nmos w=4u l=2u
vpd pd 0 0
vpdb pdb 0 {vdd}
vref vref 0 {5*vdd/9}
is 0 s dc 2u ac 1
cs s 0 0.5p
vout out 0 0.9
xdut vdd 0 s out nfix pd pdb vref zn_output
.control
save all @n.xdut.xmin.nsg13_hv_nmos[vds] @n.xdut.xmin.nsg13_hv_nmos[vdss]
+ @n.xdut.xmout.nsg13_hv_nmos[vds] @n.xdut.xmout.nsg13_hv_nmos[vdss]

* operating point with 2 uA at S
op
let vs = v(s)
let vg = v(xdut.g)
let iout = i(vout)*1e6
let isup = -i(vdd)*1e6
echo "s_v = $&vs"
echo "g_v = $&vg"
echo "out_dc_ua = $&iout"
echo "supply_ua = $&isup"

* least saturation margin of the mirror devices, up to 14 uA at S
dc is 2u 14u 1u
let margin_in = @n.xdut.xmin.nsg13_hv_nmos[vds] - @n.xdut.xmin.nsg13_hv_nmos[vdss]
let margin_out = @n.xdut.xmout.nsg13_hv_nmos[vds] - @n.xdut.xmout.nsg13_hv_nmos[vdss]
let margin_mv = 1000*min(vecmin(margin_in), vecmin(margin_out))
echo "margin_mv = $&margin_mv"

* current gain and impedance at S
ac dec 50 10k 100meg
let gm = mag(i(vout))
let phase = 180/pi*cph(-i(vout))
let zs = mag(v(s))
meas ac gain_low find gm at=100k
meas ac gain_peak max gm
meas ac phase_1m find phase at=1meg
meas ac zs_low find zs at=100k
meas ac zs_1m find zs at=1meg
meas ac zs_4m find zs at=4meg
meas ac f3db when gm=0.7071 fall=1
.endc
.end
