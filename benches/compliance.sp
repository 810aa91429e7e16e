zapnotch OUT compliance
.include ../cells/zapnotch.spice
.options method=gear reltol=1e-4 rshunt=1e12 abstol=1e-12 gmin=1e-11

* supply
vdd vdd 0 {vdd}

* bias mirrors at the typical 1 MHz setting
ibgm pbgm 0 1.264u
xdbgm pbgm pbgm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xobgm ibgm pbgm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
ibrx pbrx 0 0.963u
xdbrx pbrx pbrx vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xobrx ibrx pbrx vdd vdd sg13_hv_pmos w=8u l=2u ng=2

* photodiode with 2 uA
iph 0 in 2u
cpd in 0 5p
rpd in 0 100meg

* PD released at 1 us
vpdn pdn 0 pwl(0 0 1u 0 1.005u {vdd})
xpdp pd pdn vdd vdd sg13_hv_pmos w=2u l=0.45u
xpdn pd pdn 0 0 sg13_hv_nmos w=1u l=0.45u

* code 8 for the first sweep, code 16 for the second
vb3n b3n 0 pwl(0 0 52u 0 52.005u {vdd})
xb3p b3 b3n vdd vdd sg13_hv_pmos w=2u l=0.45u
xb3n b3 b3n 0 0 sg13_hv_nmos w=1u l=0.45u
vb4n b4n 0 pwl(0 {vdd} 52u {vdd} 52.005u 0)
xb4p b4 b4n vdd vdd sg13_hv_pmos w=2u l=0.45u
xb4n b4 b4n 0 0 sg13_hv_nmos w=1u l=0.45u
vbn bn 0 {vdd}
xbp bl bn vdd vdd sg13_hv_pmos w=2u l=0.45u
xbn bl bn 0 0 sg13_hv_nmos w=1u l=0.45u

* OUT held near the next stage's level while the filter wakes, then swept from 0 V to VDD twice
vout out 0 pwl(0 0.9 11u 0.9 12u 0 52u {vdd} 53u 0.9 59u 0.9 60u 0 100u {vdd})

* the next stage's diode on the same sweep, for its operating point
vload dl 0 pwl(0 0.9 11u 0.9 12u 0 52u {vdd} 53u 0.9 59u 0.9 60u 0 100u {vdd})
xload dl dl 0 0 sg13_hv_nmos w=10u l=2u

xdut vdd 0 in out ibgm ibrx pd b4 b3 bl bl bl zapnotch

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vout) i(vload)
tran 5n 100u 0 5n
let vsweep = v(out)
let iout = i(vout)
let iload = -i(vload)
linearize vsweep iout iload
wrdata compliance.txt vsweep iout iload
.endc
.end
