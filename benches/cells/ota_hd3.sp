* zn_ota third harmonic at 40 mVpk

.include ../../cells/zn_ota.spice
.option method=gear reltol=1e-4

* supplies
vsup vdd 0 {vdd}
vaux aux 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias for 251 uS at typical
ibgm aux ngm dc 1.246u
xbias ngm ngm 0 0 sg13_hv_nmos w=4.5u l=18u

* 40 mVpk at 1 MHz on INN
vinp inp 0 1.5
vdiff inn inp sin(0 40m 1meg)

* outputs held at their levels
vz z 0 1.5
vzc zc 0 1.0

xdut vdd 0 inp inn z zc ngm pd pdb zn_ota

.control
save i(vz)
tran 1n 4u
linearize i(vz)
let t = time
let iz = i(vz)
let w = 2 * pi * 1meg

* take the DFT over the last two periods
let keep = t ge 2u
let n = mean(keep)
let a1 = mean(keep * iz * sin(w * t)) / n * 2
let b1 = mean(keep * iz * cos(w * t)) / n * 2
let a3 = mean(keep * iz * sin(3 * w * t)) / n * 2
let b3 = mean(keep * iz * cos(3 * w * t)) / n * 2
let h1 = sqrt(a1 * a1 + b1 * b1)
let h3 = sqrt(a3 * a3 + b3 * b3)
let hd3 = 20 * log10(h3 / h1)
let gmlarge = h1 / 40m / 1u
echo "hd3_db = $&hd3"
echo "gm_large_signal = $&gmlarge"
.endc
.end
