* mc.sp  one mismatch sample, every input at 100 nA
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm

.control
set num_threads=1
op
echo "point 1e-7 1e-7 1e-7 1e-7 $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" > mc.dat
.endc
.end
