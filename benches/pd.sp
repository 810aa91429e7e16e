zapnotch power-down supply current
.include ../cells/zapnotch.spice
.options method=gear reltol=1e-4 rshunt=1e12 abstol=1e-12 gmin=1e-11

* supply, with the IP's own pin current probed
vdd vdd 0 {vdd}
vsup vdd vddip 0

* bias mirrors left on at the typical 1 MHz setting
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

* PD high and code 8, through inverters
vpdn pdn 0 0
xpdp pd pdn vdd vdd sg13_hv_pmos w=2u l=0.45u
xpdn pd pdn 0 0 sg13_hv_nmos w=1u l=0.45u
vbn bn 0 {vdd}
vb3n b3n 0 0
xb3p b3 b3n vdd vdd sg13_hv_pmos w=2u l=0.45u
xb3n b3 b3n 0 0 sg13_hv_nmos w=1u l=0.45u
xbp bl bn vdd vdd sg13_hv_pmos w=2u l=0.45u
xbn bl bn 0 0 sg13_hv_nmos w=1u l=0.45u

* next stage
vout out outl 0
xload outl outl 0 0 sg13_hv_nmos w=10u l=2u

xdut vddip 0 in out ibgm ibrx pd bl b3 bl bl bl zapnotch

.control
tran 10n 20u
meas tran i_vdd avg i(vsup) from=10u to=20u
let i_vdd_ua = i_vdd*1e6
echo "i_vdd_ua = $&i_vdd_ua"
.endc
.end
