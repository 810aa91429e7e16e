operating point probe
.include ../../cells/zn_conveyor.spice
.include ../../cells/zn_barray.spice
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
ibrx vdd nrx 1.08u
xbd nrx nrx 0 0 sg13_hv_nmos w=4u l=2u
vy y 0 1.5
c1 x 0 20p
xc vdd 0 y x nrx pd pdb gp gn vcp vcn zn_conveyor
xa vdd 0 out b4 b3 0 0 0 pd pdb gp gn vcp vcn zn_barray
vout out 0 1.0
vb4 b4 0 0
vb3 b3 0 {vdd}
.control
op
print v(x)-v(y) v(xc.a) v(xc.as) v(xc.kn) v(xc.kp) v(xc.b) v(xc.pin) v(xc.fp) v(xc.fn) v(gp) v(gn) v(vcn) -i(vdd) i(vout)
print @n.xc.xmn2.nsg13_hv_nmos[ids] @n.xc.xmn2.nsg13_hv_nmos[gm] @n.xc.xmn2.nsg13_hv_nmos[gds] @n.xc.xmp2.nsg13_hv_pmos[gm] @n.xc.xmn1.nsg13_hv_nmos[ids]
.endc
.end
