conveyor Rx, gain and offset
.include ../../cells/zn_core.spice
.include ../../cells/zn_decode.spice

* supplies and controls
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vb4 b4 0 0
vb3 b3 0 {vdd}

* copy A takes the AC input at Y
ibrxa vddr nrxa 3.75u
xbda1 nrxa nrxa 0 0 sg13_hv_nmos w=16u l=8u
xbda2 nrxa nrxa 0 0 sg13_hv_nmos w=16u l=8u
xbda3 nrxa nrxa 0 0 sg13_hv_nmos w=16u l=8u
vy y 0 1.5 ac 1
c1a xa 0 20p
cwa xa 0 0.2p
xca vdda 0 y xa nrxa outa pd pdb on4a on3a on2a on1a on0a onb4a onb3a onb2a onb1a onb0a gpa gna faa fba fkpa zn_core
xda vddr 0 b4 b3 0 0 0 pdb on4a on3a on2a on1a on0a onb4a onb3a onb2a onb1a onb0a zn_decode
vouta outa 0 1.0

* copy B takes a test current at X
ibrxb vddr nrxb 3.75u
xbdb1 nrxb nrxb 0 0 sg13_hv_nmos w=16u l=8u
xbdb2 nrxb nrxb 0 0 sg13_hv_nmos w=16u l=8u
xbdb3 nrxb nrxb 0 0 sg13_hv_nmos w=16u l=8u
vyb yb 0 1.5
c1b xb 0 20p
cwb xb 0 0.2p
iinj 0 xb dc 0 ac 1
xcb vddb 0 yb xb nrxb outb pd pdb on4b on3b on2b on1b on0b onb4b onb3b onb2b onb1b onb0b gpb gnb fab fbb fkpb zn_core
xdb vddr 0 b4 b3 0 0 0 pdb on4b on3b on2b on1b on0b onb4b onb3b onb2b onb1b onb0b zn_decode
voutb outb 0 1.0

.option reltol=1e-4
.control
set noaskquit
let twopi = 2*3.141592653589793
let target = vector(3)
let target[0] = 15.9k
let target[1] = 9.7k
let target[2] = 40.8k
let names = vector(3)
let ibias = 3.75u
let index = 0

* search the bias for each Rx target
repeat 3
  let rtarget = target[index]
  let step = 0
  let iold = 0
  let rold = 0
  repeat 6
    alter ibrxa dc = $&ibias
    alter ibrxb dc = $&ibias
    ac lin 1 1k 1k
    let rx = 1/real(1/v(xb))
    let slope = 0.7
    if step > 0
      let slope = ln(rold/rx)/ln(ibias/iold)
      if slope < 0.3
        let slope = 0.3
      end
    end
    let iold = ibias
    let rold = rx
    let ibias = ibias*exp(ln(rx/rtarget)/slope)
    let step = step + 1
  end
  * measure offset, Rx, gain and delay at the setting
  alter ibrxa dc = $&ibias
  alter ibrxb dc = $&ibias
  op
  let offsetmv = (v(xa) - v(y))*1000
  let supplyua = -i(vdda)*1e6
  set offsetmv = "$&offsetmv"
  set supplyua = "$&supplyua"
  ac lin 1 1k 1k
  let rxk = 1/real(1/v(xb))/1000
  let again = real(v(xa))
  set rxk = "$&rxk"
  set again = "$&again"
  ac lin 1 1meg 1meg
  let yx = 1/v(xb)
  let gain = v(xa)*yx/real(yx)
  let gainmag = abs(gain)
  let delayns = -cph(gain)/(twopi*1e6)*1e9
  let caddff = (imag(yx)/(twopi*1e6) - 20.2e-12)*1e15
  let ibiasua = ibias*1e6
  if index = 0
    echo "i_brx_ua = $&ibiasua"
    echo "rx_kohm = $rxk"
    echo "gain_dc = $again"
    echo "gain_1meg = $&gainmag"
    echo "delay_ns = $&delayns"
    echo "offset_mv = $offsetmv"
    echo "c_added_ff = $&caddff"
    echo "i_supply_ua = $supplyua"
  end
  if index = 1
    echo "i_brx_9k7_ua = $&ibiasua"
    echo "rx_9k7_kohm = $rxk"
    echo "gain_dc_9k7 = $again"
    echo "offset_9k7_mv = $offsetmv"
  end
  if index = 2
    echo "i_brx_40k8_ua = $&ibiasua"
    echo "rx_40k8_kohm = $rxk"
    echo "gain_dc_40k8 = $again"
    echo "offset_40k8_mv = $offsetmv"
  end
  let index = index + 1
end
.endc
.end
