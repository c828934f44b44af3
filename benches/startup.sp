* startup.sp  supply ramp from 0 V, inputs 1, 10, 100 and 1000 nA
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

* The operating point takes the dc value, the transient the ramp.  The
* run goes on to four times the 5 ms limit, because a regulator
* capacitor slewed by a sub-nA tail once drifted out of its band only
* after 8 ms.
vdd   vdd   0  dc {vdd} pwl(0 0 10u {vdd})
vnext vnext 0  dc {vdd} pwl(0 0 10u {vdd})
xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm

.control
set num_threads=1
alter idet1 dc = 1n
alter idet2 dc = 10n
alter idet3 dc = 100n
alter idet4 dc = 1u

* final values with the supply up
op
echo "start 0" > startup.final
echo "final $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" >> startup.final
destroy

save i(vout1) i(vout2) i(vout3) i(vout4)
tran 2u 20m
wrdata startup.dat i(vout1) i(vout2) i(vout3) i(vout4)
.endc
.end
