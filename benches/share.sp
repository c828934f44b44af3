* share.sp  share error over the input grid, whole circuit
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm

.control
set num_threads=1

* Every multiset of {1, 10, 100, 1000} nA, each turned so that every
* channel takes every place, then the patterns that bend the loop most,
* and the worst that the model's long sweep found between grid points.
compose level1 values 1e-9 1e-9 1e-9 1e-6 1e-9 1e-9 1e-8 1e-7 1e-9 1e-9 1e-8 1e-7 1e-9 1e-8 1e-7 1e-6 1e-9 1e-7 1e-6 1e-6 1e-8 1e-8 1e-8 1e-7 1e-8 1e-8 1e-7 1e-6 1e-8 1e-6 1e-7 1e-6 1e-7 1e-6 1e-6 1e-7 3.16e-8 1e-9 1e-9 5e-8 1e-9
compose level2 values 1e-9 1e-9 1e-7 1e-9 1e-9 1e-8 1e-6 1e-9 1e-9 1e-6 1e-8 1e-9 1e-8 1e-7 1e-6 1e-9 1e-7 1e-7 1e-6 1e-9 1e-8 1e-8 1e-6 1e-8 1e-8 1e-6 1e-7 1e-8 1e-7 1e-6 1e-7 1e-7 1e-7 1e-6 1e-6 1e-9 1e-9 1e-7 1e-9 1e-9 1e-9
compose level3 values 1e-9 1e-8 1e-9 1e-9 1e-8 1e-7 1e-9 1e-9 1e-7 1e-6 1e-9 1e-8 1e-8 1e-7 1e-9 1e-8 1e-7 1e-6 1e-9 1e-6 1e-8 1e-7 1e-8 1e-8 1e-7 1e-6 1e-8 1e-7 1e-6 1e-6 1e-7 1e-7 1e-6 1e-6 1e-6 1e-9 1e-9 1e-9 1e-9 1e-9 5e-8
compose level4 values 1e-9 1e-9 1e-9 1e-9 1e-8 1e-9 1e-9 1e-7 1e-6 1e-9 1e-8 1e-8 1e-6 1e-9 1e-8 1e-6 1e-7 1e-9 1e-7 1e-6 1e-8 1e-8 1e-8 1e-7 1e-6 1e-8 1e-7 1e-7 1e-6 1e-8 1e-7 1e-7 1e-6 1e-7 1e-6 1e-9 1e-9 1e-9 3.16e-8 1e-9 1e-9

echo "* in1 in2 in3 in4 out1 out2 out3 out4" > share.dat
let window = 1
let lowest_d = 1
let lowest_gate = 2
let widest = 0
let k = 0
while k < length(level1)
  alter idet1 dc = level1[k]
  alter idet2 dc = level2[k]
  alter idet3 dc = level3[k]
  alter idet4 dc = level4[k]
  op
  let now1 = level1[k]
  let now2 = level2[k]
  let now3 = level3[k]
  let now4 = level4[k]
  echo "point $&now1 $&now2 $&now3 $&now4 $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" >> share.dat
  echo "start $&i(v.xdut.xopen.vstart1) $&i(v.xdut.xopen.vstart2) $&i(v.xdut.xopen.vstart3) $&i(v.xdut.xopen.vstart4)" >> share.dat

  * spread of each side's four regulated drains
  let inner = vector(4)
  let outer = vector(4)
  foreach channel 1 2 3 4
    let inner[$channel - 1] = v(xdut.xopen.xi$channel)
    let outer[$channel - 1] = v(xdut.xopen.xo$channel)
  end
  let spread_in = 1000 * (vecmax(inner) - vecmin(inner))
  let spread_out = 1000 * (vecmax(outer) - vecmin(outer))
  if spread_in > widest
    let widest = spread_in
  end
  if spread_out > widest
    let widest = spread_out
  end

  * input cascode margin (its source less D), D and the gate lines
  foreach channel 1 2 3 4
    let margin = v(xdut.xopen.xi$channel) - v(xdut.xopen.d$channel)
    let level = v(xdut.xopen.d$channel)
    let gate = v(xdut.g$channel)
    if margin < window
      let window = margin
    end
    if level < lowest_d
      let lowest_d = level
    end
    if gate < lowest_gate
      let lowest_gate = gate
    end
  end
  destroy
  let k = k + 1
end
echo "cascode_margin_v = $&window"
echo "d_min_v = $&lowest_d"
echo "gate_min_v = $&lowest_gate"
echo "drain_spread_mv = $&widest"
.endc
.end
