conveyor and array headroom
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
let ylevel = 1400
repeat 2
  alter vy dc = $&ylevel/1000
  let mv = 500
  repeat 2
    alter vout dc = $&mv/1000
    ac lin 1 1k 1k
    let ratio = real(i(vout)/i(vsx))
    let follow = real(v(x))
    if ylevel = 1400
      echo "ratio8_y1400_out$&mv = $&ratio"
    else
      echo "ratio8_y1700_out$&mv = $&ratio"
    end
    let mv = mv + 1000
  end
  echo "gain_dc_y$&ylevel = $&follow"
  let ylevel = ylevel + 300
end
.endc
.end
