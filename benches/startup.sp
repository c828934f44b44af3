* startup.sp  supply ramp from 0 V, three input patterns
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

* input patterns
* spread    1, 10, 100, 1000 nA
* one_low   1, 1000, 1000, 1000 nA: output 1 starts at 0.33 nA
* one_high  1000, 1, 1, 1 nA
set cases = ( spread one_low one_high )
set in1 = ( 1n   1n 1u )
set in2 = ( 10n  1u 1n )
set in3 = ( 100n 1u 1n )
set in4 = ( 1u   1u 1n )

echo "start 0" > startup.final
let case = 0
foreach name $cases
  let case = case + 1
  alter idet1 dc = $in1[$&case]
  alter idet2 dc = $in2[$&case]
  alter idet3 dc = $in3[$&case]
  alter idet4 dc = $in4[$&case]

  * final values with the supply up
  op
  echo "$name $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" >> startup.final
  destroy

  save i(vout1) i(vout2) i(vout3) i(vout4)
  tran 2u 20m
  wrdata startup_{$name}.dat i(vout1) i(vout2) i(vout3) i(vout4)
  destroy
end
.endc
.end
