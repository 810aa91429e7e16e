Array path delay at 1 MHz for each bit and the codes around 8
* The notch zero sits on f_p only while the array path (X current to OUT) is as slow as the output
* mirror path; each bit's switch and rhigh resistor are sized so that every bit has the same delay.
.include ../../cells/zn_core.spice
.include ../../cells/zn_decode.spice

* supplies, code lines from the decode
vdd vdd 0 {vdd}
.csparam vddval={vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
ibrx vdd nrx 3.6u
xbd1 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u
xbd2 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u
xbd3 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u

* conveyor drives C1 through the sense source, OUT held at 1 V
vy y 0 1.65 ac 1
vsx x xc 0
c1 xc 0 20p
xc vdd 0 y x nrx out pd pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 gp gn fa fb fkp zn_core
xdec vdd 0 b4 b3 b2 b1 b0 pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 zn_decode
vout out 0 1.0

.option reltol=1e-4
.control
set noaskquit
set num_threads=1
* delay = -phase / (2 pi f) of I(OUT) / I(X) at 1 MHz; mag is its size against the code over 8
foreach code 1 2 4 7 8 9 16
  let c = $code
  foreach bit 0 1 2 3 4
    let v = floor(c/2)
    let r = c - 2*v
    let c = v
    if r > 0.5
      alter vb$bit dc = $&vddval
    else
      alter vb$bit dc = 0
    end
  end
  ac lin 1 1meg 1meg
  let h = i(vout)/i(vsx)
  let ns = -cph(h)/(2*3.14159265*1e6)*1e9
  let mag = abs(h)
  echo "delay$code = $&ns"
  echo "mag$code = $&mag"
end
.endc
.end
