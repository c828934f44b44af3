* settle_core.sp  settle step with gate line 4 held at its final level
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 in1 in2 in3 in4 g1 g2 g3 gd4 g1 g2 g3 g4
+ vr vr out1 out2 out3 out4 rssi rssi
+ ci1 ci2 ci3 ci4 ci1 ci2 ci3 ci4 co1 co2 co3 co4 co1 co2 co3 co4 vdd vdd vdd
+ chunorm_open

istep4 in4 vref dc 250n pwl(0 25n 20u 25n 20.1u 250n)

* At the step the gate line leaves its driver for an ideal source at
* the level of the settled operating point, so that what remains of
* the settling is the core, VC, the drains and the mirrors.
vhold  hold  0  0
vkeep  keep  0  pwl(0 1 20u 1 20.01u 0)
vtake  take  0  pwl(0 0 20u 0 20.01u 1)
sdrive gd4 g4 keep 0 handover
shold  hold g4 take 0 handover
.model handover sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1
alter idet1 dc = 25n
alter idet2 dc = 25n
alter idet3 dc = 25n
alter idet4 dc = 0

* final values and the gate line's level after the step
op
set level = "$&v(g4)"
echo "start 20e-6 100e-6" > settle.final
echo "final $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" >> settle.final
echo "core $&i(v.xdut.vcore1) $&i(v.xdut.vcore2) $&i(v.xdut.vcore3) $&i(v.xdut.vcore4)" >> settle.final
echo "gate $&v(g1) $&v(g2) $&v(g3)" >> settle.final
destroy
alter istep4 dc = 25n
alter vhold dc = $level

save i(vout1) i(vout2) i(vout3) i(vout4)
+ i(v.xdut.vcore1) i(v.xdut.vcore2) i(v.xdut.vcore3) i(v.xdut.vcore4)
+ v(g1) v(g2) v(g3)
tran 20n 100u
wrdata settle.dat i(vout1) i(vout2) i(vout3) i(vout4)
wrdata settle.core i(v.xdut.vcore1) i(v.xdut.vcore2) i(v.xdut.vcore3) i(v.xdut.vcore4)
wrdata settle.gate v(g1) v(g2) v(g3)
.endc
.end
