zn_core gate-line loops: step of the follower current at codes 8, 16 and 31
.include ../cells/zn_bias.spice
.include ../cells/zn_core.spice
.include ../cells/zn_decode.spice
.options method=gear reltol=1e-4 rshunt=1e12 abstol=1e-12 gmin=1e-11
.csparam vddval={vdd}

* supply, PD low, IBRX near its 1 MHz setting through a kit PMOS mirror
vdd vdd 0 {vdd}
vpd pd 0 0
igm vdd ibgm 1.3u
ibrx pbrx 0 3u
xdbrx pbrx pbrx vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xobrx ibrx pbrx vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xbias vdd 0 ibgm ibrx pd ngm nrx nfix vref pdi pdb y x sh zn_bias
csh sh 0 1p

* Y held as Z is, by C2 into the low-impedance S, and near VREF at DC
ry vref y 100k
cy y 0 20p

* follower current step into X, 0.5 uA with a 0.5 ns edge, through 10 MOhm and 50 fF
* X carries its wire estimate but not C1, so that the followers take the whole step.
ix 0 x pwl(0 0 200n 0 200.5n 0.5u)
rx x 0 10meg
cx x 0 80f

* OUT held at 1 V, the run's level; the gate lines carry their wiring from the extracted core
vout out 0 1.0

* code bits, code 8 first
vb4 b4 0 0
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xd vdd 0 b4 b3 b2 b1 b0 pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 zn_decode
xc vdd 0 y x nrx out pdi pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 gp gn fa fb fkp zn_core

.control
set wr_singlescale
set wr_vecnames
save v(gp) v(gn)
tran 0.1n 600n 0 0.1n
let gp8 = v(gp)
let gn8 = v(gn)
linearize gp8 gn8
wrdata loop8.txt gp8 gn8
alter vb3 dc = 0
alter vb4 dc = $&vddval
tran 0.1n 600n 0 0.1n
let gp16 = v(gp)
let gn16 = v(gn)
linearize gp16 gn16
wrdata loop16.txt gp16 gn16
alter vb3 dc = $&vddval
alter vb2 dc = $&vddval
alter vb1 dc = $&vddval
alter vb0 dc = $&vddval
tran 0.1n 600n 0 0.1n
let gp31 = v(gp)
let gn31 = v(gn)
linearize gp31 gn31
wrdata loop31.txt gp31 gn31
.endc
.end
