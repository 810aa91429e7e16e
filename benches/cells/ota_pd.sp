* zn_ota power-down current

.include ../../cells/zn_ota.spice
.option method=gear reltol=1e-4

* supplies, the OTA alone on vsup
vsup vdd 0 {vdd}
vaux aux 0 {vdd}

* power-down asserted at 1 us
vpd pd 0 pwl(0 0 1u 0 1.01u {vdd})
vpdb pdb 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

* bias diode, released and pulled low in power-down as the bias block does
ibgm aux ngmsrc dc 1.246u
spd ngmsrc ngm pd 0 swbias
xbias ngm ngm 0 0 sg13_hv_nmos w=4.5u l=18u
xpull ngm pd 0 0 sg13_hv_nmos w=1u l=0.5u
.model swbias sw vt={vdd/2} vh=0.1 ron=1 roff=1e12

* inputs and outputs at their levels
vinp inp 0 1.5
vinn inn 0 1.5
vz z 0 1.5
vzc zc 0 1.0

xdut vdd 0 inp inn z zc ngm pd pdb zn_ota

.control
save i(vsup) i(vz) i(vzc)
tran 2n 6u
meas tran iactive avg i(vsup) from=0.5u to=0.9u
meas tran ipd avg i(vsup) from=5u to=6u
meas tran izpd avg i(vz) from=5u to=6u
meas tran izcpd avg i(vzc) from=5u to=6u
let ion = -iactive / 1u
let ioff = -ipd / 1n
let izleak = abs(izpd) / 1n
let izcleak = abs(izcpd) / 1n
echo "i_active_ua = $&ion"
echo "i_pd_na = $&ioff"
echo "z_leak_na = $&izleak"
echo "zc_leak_na = $&izcleak"
.endc
.end
