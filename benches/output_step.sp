zapnotch output step inside the whole filter
.include ../cells/zapnotch.spice
.options method=gear reltol=1e-4 rshunt=1e12 abstol=1e-12 gmin=1e-11

* supply
vdd vdd 0 {vdd}

* bias mirrors at the typical 1 MHz setting; the output stage does not depend on f_p
ibgm pbgm 0 1.264u
xdbgm pbgm pbgm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xobgm ibgm pbgm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
ibrx pbrx 0 0.963u
xdbrx pbrx pbrx vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xobrx ibrx pbrx vdd vdd sg13_hv_pmos w=8u l=2u ng=2

* photodiode: 2 uA, then a 0.5 uA step with a 0.5 ns edge
iph 0 in pwl(0 2u 14u 2u 14.0005u 2.5u)
cpd in 0 5p
rpd in 0 100meg

* PD released at 1 us through an inverter
vpdn pdn 0 pwl(0 0 1u 0 1.005u {vdd})
xpdp pd pdn vdd vdd sg13_hv_pmos w=2u l=0.45u
xpdn pd pdn 0 0 sg13_hv_nmos w=1u l=0.45u

* code 0, so that OUT carries the output mirror's current alone
vbn bn 0 {vdd}
xbp bl bn vdd vdd sg13_hv_pmos w=2u l=0.45u
xbn bl bn 0 0 sg13_hv_nmos w=1u l=0.45u

* next stage
vout out outl 0
xload outl outl 0 0 sg13_hv_nmos w=10u l=2u

xdut vdd 0 in out ibgm ibrx pd bl bl bl bl bl zapnotch

.control
set wr_singlescale
set wr_vecnames
save i(vout)
tran 0.5n 19u 0 1n
let iout = i(vout)
linearize iout
wrdata step.txt iout
.endc
.end
