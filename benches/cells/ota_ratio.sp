* zn_ota copy ratio, excess delay and port impedances

.include ../../cells/zn_ota.spice

* supplies
vsup vdd 0 {vdd}
vaux aux 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias for 251 uS at typical
ibgm aux ngm dc 1.246u
xbias ngm ngm 0 0 sg13_hv_nmos w=4.5u l=18u

* inputs at VREF, the AC drive on INN
vinp inp 0 {vdd/2}
vdiff inn inp dc 0 ac 1

* Z held at VREF behind its wire and gate load, ZC on S through 200 Ohm
vz z 0 {vdd/2}
cz z 0 0.3p
rzc zc zcs 200
vzc zcs 0 {vdd/2}
czc zc 0 0.2p

xdut vdd 0 inp inn z zc ngm pd pdb zn_ota

.control
setplot const

* find the INN offset at which Z sinks the 2 uA DC photocurrent
dc vdiff -30m 100m 1m
let sink_vdiff = -1
meas dc sink_vdiff when i(vz)=-2u
set vset = "$&sink_vdiff"
setplot const
destroy dc1
if $vset > -1
  let vsinkmv = $vset / 1m
  echo "sink_inn_offset_mv = $&vsinkmv"

  * copy ratio from a small DC step about that point
  let vlo = $vset - 5m
  let vhi = $vset + 5m
  set vlov = "$&vlo"
  set vhiv = "$&vhi"
  alter vdiff dc = $vlov
  op
  let izlo = i(vz)
  let izclo = i(vzc)
  set izlov = "$&izlo"
  set izclov = "$&izclo"
  alter vdiff dc = $vhiv
  op
  let gmz = ($izlov - i(vz)) / 10m
  let gmzc = ($izclov - i(vzc)) / 10m
  let ratio_err = (abs(gmzc / gmz) - 1) * 100
  let gmzu = gmz / 1u
  echo "gm_z = $&gmzu"
  echo "ratio_error_pct = $&ratio_err"
  setplot const

  * output resistance at Z
  alter vdiff dc = $vset
  op
  let zmid = v(z)
  let izmid = i(vz)
  let zhi = zmid + 0.1
  set zmidv = "$&zmid"
  set izmidv = "$&izmid"
  set zhiv = "$&zhi"
  alter vz dc = $zhiv
  op
  let rout = abs(0.1 / (i(vz) - $izmidv)) / 1meg
  echo "rout_z_mohm = $&rout"
  setplot const
  alter vz dc = $zmidv

  * phase of gm against DC and input capacitance, at the sink point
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
else
  echo "sink search failed"
end
.endc
.end
