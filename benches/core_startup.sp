zn_core start-up on a slow supply ramp with PD low
.include ../cells/zn_bias.spice
.include ../cells/zn_core.spice
.include ../cells/zn_decode.spice
.options method=gear reltol=1e-4 rshunt=1e12 abstol=1e-12 gmin=1e-11
.param ramp=100u

* supply ramp, with the core's own pin current probed
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcore vdd vddc 0

* bias pins fed from the ramping supply, about 1 uA into IBGM and 3 uA into IBRX at full supply
rgm vdd ibgm 2.5meg
rrx vdd ibrx 830k

* PD low through a kit inverter, then one power-down pulse at 140 us as the reference wake-up
vpdn pdn 0 pwl(0 0 {ramp} {vdd} 140u {vdd} 140.005u 0 150u 0 150.005u {vdd})
xpdp pd pdn vdd vdd sg13_hv_pmos w=2u l=0.45u
xpdn pd pdn 0 0 sg13_hv_nmos w=1u l=0.45u

* code 8, B3 following the supply
vb3 b3 0 pwl(0 0 {ramp} {vdd})
vb0 b0 0 0

* Y held as Z is, X on C1, OUT on the next-stage diode
ry vref y 100k
cy y 0 20p
c1 x 0 20p
cs sh 0 1p
xload out out 0 0 sg13_hv_nmos w=10u l=2u

xbias vdd 0 ibgm ibrx pd ngm nrx nfix vref pdi pdb y x sh zn_bias
xd vdd 0 b0 b3 b0 b0 b0 pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 zn_decode
xc vddc 0 y x nrx out pdi pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 gp gn fa fb fkp zn_core

.control
set wr_singlescale
set wr_vecnames
save i(vcore)
tran 20n 190u 0 20n
let icore = i(vcore)
linearize icore
wrdata startup.txt icore
.endc
.end
