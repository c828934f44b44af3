* startup_zero.sp  every output cascode held off, inputs 1 to 1000 nA
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm

* The transient starts from an operating point with every output
* cascode gate held at VDD, so that no channel carries current and its
* drain rests at VC.  The gates are released at the first step.
.ic v(xdut.co1)={vdd}
.ic v(xdut.co2)={vdd}
.ic v(xdut.co3)={vdd}
.ic v(xdut.co4)={vdd}

.control
set num_threads=1
alter idet1 dc = 1n
alter idet2 dc = 10n
alter idet3 dc = 100n
alter idet4 dc = 1u

* final values from the operating point
op
echo "start 0" > startup_zero.final
echo "final $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" >> startup_zero.final
destroy

save i(vout1) i(vout2) i(vout3) i(vout4)
tran 2u 10m
wrdata startup_zero.dat i(vout1) i(vout2) i(vout3) i(vout4)
.endc
.end
