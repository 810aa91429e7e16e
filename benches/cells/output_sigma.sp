zn_output gain under mismatch
.include ../../cells/zn_output.spice
vdd vdd 0 {vdd}
ifix vdd nfix 5u
xdn nfix nfix 0 0 sg13_hv_nmos w=4u l=2u
vpd pd 0 0
vpdb pdb 0 {vdd}
vref vref 0 {5*vdd/9}
is 0 s dc 2u ac 1
cs s 0 0.5p
vout out 0 0.9
xdut vdd 0 s out nfix pd pdb vref zn_output
.control
ac lin 1 100k 100k
let gain = real(-i(vout))
echo "gain = $&gain"
.endc
.end
