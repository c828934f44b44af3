* power.sp  supply power, every input at 1 uA
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm

.control
set num_threads=1
alter idet1 dc = 1u
alter idet2 dc = 1u
alter idet3 dc = 1u
alter idet4 dc = 1u
tran 100n 200u
wrdata power.dat i(vdd)
let supply = v(vdd)[0]
echo "window 150e-6 200e-6 $&supply" > power.dat.window
.endc
.end
