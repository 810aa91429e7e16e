zn_input step response through the photodiode model
.include ../cells/zn_bias.spice
.include ../cells/zn_input.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
igm vdd ibgm 4u
irx vdd ibrx 4u
vpd pd 0 0
xbias vdd 0 ibgm ibrx pd ngm nrx nfix vref pdi pdb zh xh sh zn_bias
ch1 zh sh 1p
ch2 xh 0 1p

* photodiode: 2 uA, then a 0.5 uA step with a 5 ns edge
iph 0 in pwl(0 2u 10u 2u 10.005u 2.5u)
cpd in 0 5p
rpd in 0 100meg

* Z held at VREF, as C2 into the low-impedance S holds it at high frequency
vz z zs 0
ez zs 0 vref 0 1

xdut vdd 0 in z nfix pdi pdb zn_input

.control
set wr_singlescale
set wr_vecnames
tran 1n 14u 0 1n
let iout = i(vz)
linearize iout
wrdata step.txt iout
.endc
.end
