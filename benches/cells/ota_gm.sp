* zn_ota transconductance and supply current

.include ../../cells/zn_ota.spice

* supplies, the OTA alone on vsup
vsup vdd 0 {vdd}
vaux aux 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias diode as in the bias block
ibgm aux ngm dc 1u
xbias ngm ngm 0 0 sg13_hv_nmos w=4.5u l=18u

* inputs, INN offset from INP by vdiff
vinp inp 0 1.5
vdiff inn inp 0

* outputs held at their levels
vz z 0 1.5
vzc zc 0 1.0

xdut vdd 0 inp inn z zc ngm pd pdb zn_ota

.control
setplot const

* I_BGM that gives 88, 251 and 460 uS at typical
let fixed = vector(3)
let fixed[0] = 0.3016u
let fixed[1] = 1.246u
let fixed[2] = 3.203u
let targets = vector(3)
let targets[0] = 88u
let targets[1] = 251u
let targets[2] = 460u
let found = vector(3)
let k = 0
while k < 3
  if k = 0
    set label = low
    set tag = 88
  end
  if k = 1
    set label = nom
    set tag = 251
  end
  if k = 2
    set label = high
    set tag = 460
  end

  * measure gm and supply current at the fixed current
  let ibias = fixed[k]
  set ival = "$&ibias"
  alter ibgm dc = $ival
  dc vdiff -5m 5m 5m
  let gmdc = (i(vz)[0] - i(vz)[2]) / (2 * 5m) / 1u
  let isup = -i(vsup)[1] / 1u
  echo "gm_$label = $&gmdc"
  echo "isupply_$label = $&isup"
  setplot const
  destroy dc1

  * search the current that gives the target gm at this corner
  let n = 0
  while n < 10
    set ival = "$&ibias"
    alter ibgm dc = $ival
    dc vdiff -5m 5m 5m
    let gmdc = (i(vz)[0] - i(vz)[2]) / (2 * 5m)
    set gmval = "$&gmdc"
    setplot const
    destroy dc1
    let ibias = ibias * (targets[k] / $gmval) ^ 1.4
    let n = n + 1
  end
  let found[k] = ibias
  let miss = ($gmval / targets[k] - 1) * 100
  echo "search_miss_pct_$tag = $&miss"
  let iua = ibias / 1u
  echo "ibgm_$tag = $&iua"
  let k = k + 1
end

* gm with 2 uA sunk out of Z at the lowest gm
let ibias = found[0]
set ival = "$&ibias"
alter ibgm dc = $ival
dc vdiff -30m 100m 1m
let sink_vdiff = -1
meas dc sink_vdiff when i(vz)=-2u
set vset = "$&sink_vdiff"
setplot const
destroy dc1
if $vset > -1
  dc vdiff -5m 5m 5m
  let gmzero = (i(vz)[0] - i(vz)[2]) / (2 * 5m)
  set gm0 = "$&gmzero"
  setplot const
  destroy dc1
  let vlo = $vset - 2m
  let vhi = $vset + 2m
  set vlov = "$&vlo"
  set vhiv = "$&vhi"
  dc vdiff $vlov $vhiv 2m
  let izs = i(vz)[1] / 1u
  let gms = (i(vz)[0] - i(vz)[2]) / (2 * 2m)
  let drop = (gms / $gm0 - 1) * 100
  let vmv = $vset / 1m
  echo "sink_inn_offset_mv = $&vmv"
  echo "sink_iz_ua = $&izs"
  echo "gm_sink_change_pct = $&drop"
else
  echo "sink search failed"
end

setplot const
destroy all

* headroom, gm at the nominal current with inputs and Z at 1.4 and 1.7 V
let ibias = found[1]
set ival = "$&ibias"
alter ibgm dc = $ival
foreach level 1.4 1.7
  alter vinp dc = $level
  alter vz dc = $level
  dc vdiff -5m 5m 5m
  let gmdc = (i(vz)[0] - i(vz)[2]) / (2 * 5m) / 1u
  if $level = 1.4
    echo "gm_nom_input_1v4 = $&gmdc"
  else
    echo "gm_nom_input_1v7 = $&gmdc"
  end
  setplot const
  destroy all
end
.endc
.end
