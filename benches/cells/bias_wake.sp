zn_bias wake-up timing and power-down current
.include ../../cells/zn_bias.spice
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
igm vdd ibgm 1.25u
irx vdd ibrx 3u
* loads on the lines: one unit mirror each, measured through 0 V sources
* i(vdd) also carries the two pin sources and the three loads
xlg dg ngm 0 0 sg13_hv_nmos w=4.5u l=18u
vlg vdd dg 2
xlr dr nrx 0 0 sg13_hv_nmos w=16u l=8u
vlr vdd dr 2
xlf df nfix 0 0 sg13_hv_nmos w=4u l=2u
vlf vdd df 2
cz z 0 20p
cx x 0 20p
cs s 0 1p
xdut vdd 0 ibgm ibrx pd ngm nrx nfix vref pdi pdb z x s zn_bias
.options method=gear reltol=1e-4
.control
save v(vdd) v(vref) v(xdut.t2) v(xdut.wake) v(xdut.ramp) v(xdut.pt) i(vlg) i(vlr) i(vlf) i(vdd) v(z) v(s)
tran 5n 8u
meas tran pd_i avg i(vdd) from=1u to=1.9u
meas tran wake_end when v(xdut.wake)=1.65 fall=1
meas tran irx_wake find i(vlr) at=2.5u
meas tran irx_final find i(vlr) at=7.9u
meas tran igm_final find i(vlg) at=7.9u
meas tran ifix_final find i(vlf) at=7.9u
meas tran vref_final find v(vref) at=7.9u
meas tran vref_pd find v(vref) at=1.9u
meas tran vs_pd find v(s) at=1.9u
meas tran i_active avg i(vdd) from=7u to=7.9u
let rx_ratio = irx_wake / irx_final
meas tran vdd_final find v(vdd) at=7.9u
let vref_ratio = vref_final / vdd_final
echo "rx_ratio = $&rx_ratio"
echo "vref_ratio = $&vref_ratio"
.endc
.end
