* startup_zero.sp  output cascodes held off, inputs 1 to 1000 nA
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 in1 in2 in3 in4 g1 g2 g3 g4 g1 g2 g3 g4
+ vr vr out1 out2 out3 out4 rssi rssi
+ ci1 ci2 ci3 ci4 ci1 ci2 ci3 ci4 co1 co2 co3 co4 co1 co2 co3 co4 vdd vdd vdd
+ chunorm_open

* Each output cascode gate is held at VDD through the operating point
* that starts the transient and let go at 1 us.  With every channel
* held, VC rises towards VDD and the release restarts every channel,
* so a second run holds only the two smallest channels, which is the
* state that a channel without current can stay in.
vlow  low  0  dc 0 pwl(0 1 1u 1 1.01u 0)
vhigh high 0  dc 0 pwl(0 1 1u 1 1.01u 0)
shold1 vdd co1 low  0 holder
shold2 vdd co2 low  0 holder
shold3 vdd co3 high 0 holder
shold4 vdd co4 high 0 holder
.model holder sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1
alter idet1 dc = 1n
alter idet2 dc = 10n
alter idet3 dc = 100n
alter idet4 dc = 1u

* final values with every gate free
op
echo "start 0" > startup_zero.final
echo "final $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" >> startup_zero.final
destroy

save i(vout1) i(vout2) i(vout3) i(vout4)
tran 2u 10m
wrdata startup_zero.dat i(vout1) i(vout2) i(vout3) i(vout4)
destroy

alter @vhigh[pwl] = [ 0 0 1u 0 1.01u 0 ]
tran 2u 10m
wrdata startup_zero.low i(vout1) i(vout2) i(vout3) i(vout4)
.endc
.end
