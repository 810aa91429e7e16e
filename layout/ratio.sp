zn_core array ratio at code 8

* supplies and code 8, the decode's lines tied to the rails
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
von3 on3 0 {vdd}
vonb3 onb3 0 0
von on 0 0
vonb onb 0 {vdd}
ibrx vdd nrx 3.6u
xbd1 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u
xbd2 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u
xbd3 nrx nrx 0 0 sg13_hv_nmos w=16u l=8u

* conveyor drives C1 through the sense source, OUT held at 1 V
vy y 0 1.5 ac 1
vsx x xc 0
c1 xc 0 20p
xc vdd 0 y x nrx out pd pdb on on3 on on on onb onb3 onb onb onb gp gn a b kp zn_core
vout out 0 1.0

* loads of the top cell on the core's nets, those on X beyond the sense source
* The followers charge every load on X, so the sense source must carry their current too.
cwx xc 0 30f
cjai a vdd 16.0f
cjxi xc vdd 14.9f
cjxw xc 0 11.2f
cjbw b 0 8.9f
cjkw kp 0 8.9f
cjgw gp 0 16.3f
cjgi gn vdd 59.5f

.option reltol=1e-4
.control
ac lin 1 1k 1k
let ratio = real(i(vout)/i(vsx))
echo "ratio8 = $&ratio"
.endc
.end
