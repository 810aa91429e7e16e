zn_output step response with its real load
.include ../cells/zn_bias.spice
.include ../cells/zn_output.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
igm vdd ibgm 4u
irx vdd ibrx 4u
vpd pd 0 0
xbias vdd 0 ibgm ibrx pd ngm nrx nfix vref pdi pdb zh xh s zn_bias
ch1 zh 0 1p
ch2 xh 0 1p

* summing node: C2 to Z, whose own capacitance and the OTA's output resistance load it, 2 uA then a 0.5 uA step
is 0 s pwl(0 2u 10u 2u 10.005u 2.5u)
c2 s z 20p
cz z 0 0.3p
rz z zq 5meg
ezq zq 0 vref 0 1
cs s 0 0.1p

* next stage: mirror input of the following block
vout out outl 0
xload outl outl 0 0 sg13_hv_nmos w=10u l=2u

xdut vdd 0 s out nfix pdi pdb zn_output

.control
set wr_singlescale
set wr_vecnames
tran 1n 14u 0 1n
let iout = i(vout)
linearize iout
wrdata step.txt iout
.endc
.end
