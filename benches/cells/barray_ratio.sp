array ratio and path pole
.include ../../cells/zn_core.spice
.include ../../cells/zn_decode.spice

* supplies and controls
vdd vdd 0 {vdd}
.csparam vddval={vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vb4 b4 0 0
vb3 b3 0 {vdd}
ibrx vdd nrx 3.6u
xbd1 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u
xbd2 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u
xbd3 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u

* conveyor drives 20 pF, OUT on a source
vy y 0 1.5 ac 1
vsx x xc 0
c1 xc 0 20p
cw xc 0 0.2p
cwp gp 0 0.2p
cwn gn 0 0.2p
xc vdd 0 y x nrx out pd pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 gp gn fa fb fkp zn_core
xdec vdd 0 b4 b3 0 0 0 pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 zn_decode
vout out 0 1.0

.option reltol=1e-4
.control
set noaskquit
let code = 8
repeat 2
  if code = 16
    alter vb4 dc = $&vddval
    alter vb3 dc = 0
  end
  let mv = 500
  repeat 3
    alter vout dc = $&mv/1000
    ac lin 1 1k 1k
    let ratio = real(i(vout)/i(vsx))
    if code = 8
      echo "ratio8_mv$&mv = $&ratio"
    else
      echo "ratio16_mv$&mv = $&ratio"
    end
    let mv = mv + 500
  end
  alter vout dc = 0.5
  op
  let ilow = i(vout)
  set ilow = "$&ilow"
  alter vout dc = 1.5
  op
  let routmeg = 1/($ilow - i(vout))/1e6
  if code = 8
    echo "rout8_mohm = $&routmeg"
  else
    echo "rout16_mohm = $&routmeg"
  end
  alter vout dc = 1.0
  ac dec 40 100k 1g
  let gain = abs(i(vout)/i(vsx))
  let norm = gain/gain[0]
  meas ac path_pole_hz when norm=0.7071 fall=1
  let polemhz = path_pole_hz/1e6
  if code = 8
    echo "pole8_mhz = $&polemhz"
  else
    echo "pole16_mhz = $&polemhz"
  end
  let code = code + 8
end
.endc
.end
