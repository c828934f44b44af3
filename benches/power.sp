* power.sp  supply power by block, every input at 1 uA
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

* One source per block group, all at the same supply.  The loops are
* closed as in the chunorm wrapper.
vdd      vdd      0  {vdd}
vnext    vnext    0  {vdd}
vbias    vdd      vdd_bias      0
vconvey  vdd      vdd_conveyor  0
vmirror  vdd      vdd_mirror    0
vbuffer  vdd      vdd_buffer    0
xdut vdd_bias vss vref iref in1 in2 in3 in4 in1 in2 in3 in4
+ g1 g2 g3 g4 g1 g2 g3 g4 vr vr out1 out2 out3 out4 rssi rssi
+ ci1 ci2 ci3 ci4 ci1 ci2 ci3 ci4 co1 co2 co3 co4 co1 co2 co3 co4
+ vdd_conveyor vdd_mirror vdd_buffer chunorm_open

.control
set num_threads=1
alter idet1 dc = 1u
alter idet2 dc = 1u
alter idet3 dc = 1u
alter idet4 dc = 1u
tran 100n 200u
wrdata power.dat i(vbias) i(vconvey) i(vmirror) i(vbuffer)
let supply = v(vdd)[0]
echo "window 150e-6 200e-6 $&supply" > power.dat.window
.endc
.end
