* zn_ota copy ratio, excess delay and port impedances

.include ../../cells/zn_ota.spice

* supplies
vsup vdd 0 {vdd}
vaux aux 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias for 251 uS at typical
ibgm aux ngm dc 1.246u
xbias ngm ngm 0 0 sg13_hv_nmos w=4u l=2u

* inputs, the AC drive on INN
vinp inp 0 1.5
vdiff inn inp dc 0 ac 1

* Z held at its level behind its wire and gate load, ZC into 200 Ohm
vz z 0 1.5
cz z 0 0.3p
rzc zc zcs 200
vzc zcs 0 1.0
czc zc 0 0.2p

xdut vdd 0 inp inn z zc ngm pd pdb zn_ota

.control
setplot const

* copy ratio from a small DC sweep
dc vdiff -5m 5m 5m
let gmz = (i(vz)[0] - i(vz)[2]) / (2 * 5m)
let gmzc = (i(vzc)[0] - i(vzc)[2]) / (2 * 5m)
let ratio_err = (abs(gmzc / gmz) - 1) * 100
let gmzu = gmz / 1u
echo "gm_z = $&gmzu"
echo "ratio_error_pct = $&ratio_err"
setplot const
destroy dc1

* output resistance at Z
dc vz 1.4 1.6 0.1
let rout = abs(0.2 / (i(vz)[2] - i(vz)[0])) / 1meg
echo "rout_z_mohm = $&rout"
setplot const
destroy dc1

* phase of gm against DC and input capacitance
ac dec 10 1k 100meg
let gz = -i(vz)
let gzc = i(vzc)
let phz = cph(gz)
let phzc = cph(gzc)
meas ac ph0 find phz at=1k
meas ac ph1 find phz at=1meg
meas ac phc0 find phzc at=1k
meas ac phc1 find phzc at=1meg
let delay_z = -(ph1 - ph0) / (2 * pi * 1meg) / 1n
let delay_zc = -(phc1 - phc0) / (2 * pi * 1meg) / 1n
echo "delay_z_ns = $&delay_z"
echo "delay_zc_ns = $&delay_zc"
let cin = -imag(i(vdiff)) / (2 * pi * frequency)
meas ac cin1 find cin at=1meg
let cinf = cin1 / 1f
echo "cin_inn_ff = $&cinf"
.endc
.end
