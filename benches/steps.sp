* steps.sp  whole circuit, inputs stepped between 1 nA and 1 uA
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm

* Six phases with 100 ns edges, in nA:
*   0 to 5 ms     (1 10 100 1000)
*   5 to 17 ms    (1000 100 10 1)
*   17 to 30 ms   (1 1 1 1)
*   30 to 70 ms   (1000 1000 1000 1)
*   70 to 80 ms   (100 1 1 1)
*   80 to 85 ms   (1000 1000 1000 1000)
* A falling current must discharge the translinear drain nodes through
* its own small current, so each phase dwells until that tail has died
* out, and the phase that ends at 0.33 nA dwells 40 ms.
* The detectors' own sources are set to zero and these carry the steps.
istep1 in1 vref pwl(0 1n 5m 1n 5.0001m 1u 17m 1u 17.0001m 1n 30m 1n 30.0001m 1u
+ 70m 1u 70.0001m 100n 80m 100n 80.0001m 1u)
istep2 in2 vref pwl(0 10n 5m 10n 5.0001m 100n 17m 100n 17.0001m 1n 30m 1n 30.0001m 1u
+ 70m 1u 70.0001m 1n 80m 1n 80.0001m 1u)
istep3 in3 vref pwl(0 100n 5m 100n 5.0001m 10n 17m 10n 17.0001m 1n 30m 1n 30.0001m 1u
+ 70m 1u 70.0001m 1n 80m 1n 80.0001m 1u)
istep4 in4 vref pwl(0 1u 5m 1u 5.0001m 1n 17m 1n 17.0001m 1n 30m 1n 30.0001m 1n
+ 70m 1n 70.0001m 1n 80m 1n 80.0001m 1u)

.control
set num_threads=1
alter idet1 dc = 0
alter idet2 dc = 0
alter idet3 dc = 0
alter idet4 dc = 0
save i(vout1) i(vout2) i(vout3) i(vout4)
tran 2u 85m

* settled outputs: mean over the last 0.5 ms of every phase
compose starts values 0 5e-3 17e-3 30e-3 70e-3 80e-3
compose ends values 5e-3 17e-3 30e-3 70e-3 80e-3 85e-3
compose level1 values 1e-9 1e-6 1e-9 1e-6 1e-7 1e-6
compose level2 values 1e-8 1e-7 1e-9 1e-6 1e-9 1e-6
compose level3 values 1e-7 1e-8 1e-9 1e-6 1e-9 1e-6
compose level4 values 1e-6 1e-9 1e-9 1e-9 1e-9 1e-6
echo "* in1 in2 in3 in4 out1 out2 out3 out4" > steps.dat
let k = 0
while k < length(ends)
  let from = ends[k] - 0.5e-3
  let to = ends[k]
  let begin = starts[k]
  meas tran mean1 avg i(vout1) from = $&from to = $&to
  meas tran mean2 avg i(vout2) from = $&from to = $&to
  meas tran mean3 avg i(vout3) from = $&from to = $&to
  meas tran mean4 avg i(vout4) from = $&from to = $&to
  let now1 = level1[k]
  let now2 = level2[k]
  let now3 = level3[k]
  let now4 = level4[k]
  echo "point $&now1 $&now2 $&now3 $&now4 $&mean1 $&mean2 $&mean3 $&mean4" >> steps.dat
  echo "phase $&begin $&to $&mean1 $&mean2 $&mean3 $&mean4" >> steps.dat
  let k = k + 1
end
wrdata steps.wave i(vout1) i(vout2) i(vout3) i(vout4)
.endc
.end
