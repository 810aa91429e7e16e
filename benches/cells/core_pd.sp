conveyor and array power-down current
.include ../../cells/zn_core.spice
.include ../../cells/zn_decode.spice

* supplies, power-down asserted, code 31
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vpd pd 0 {vdd}
vpdb pdb 0 0
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}

* bias line pulled low as the bias block does in power-down
xbd1 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u
xbd2 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u
xbd3 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u
xbsw nrx vbias 0 0 sg13_hv_nmos w=1u l=0.5u

* signal nodes held by the other blocks
vy y 0 1.5
vhold hold 0 1.5
rhold hold x 10meg
c1 x 0 20p
xc vdd 0 y x nrx out pd pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 gp gn fa fb fkp zn_core
xdec vdd 0 b4 b3 b2 b1 b0 pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 zn_decode
vout out 0 1.0

.option reltol=1e-4 method=gear
.control
set noaskquit
tran 10n 20u
meas tran ivdd avg i(vdd) from=15u to=20u
meas tran iout avg i(vout) from=15u to=20u
let pdna = -ivdd*1e9
let outna = iout*1e9
echo "i_pd_na = $&pdna"
echo "i_out_pd_na = $&outna"
.endc
.end
