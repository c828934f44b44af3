* rssi.sp  RSSI against total input, equal inputs
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm

.control
set num_threads=1

* total input from 1.2 nA to 4 uA, four equal shares
compose totals values 1.2e-9 2e-9 4e-9 1e-8 2e-8 4e-8 1e-7 2e-7 4e-7 1e-6 2e-6 4e-6
echo "* total rssi" > rssi.dat
let k = 0
while k < length(totals)
  let each = totals[k] / 4
  alter idet1 dc = each
  alter idet2 dc = each
  alter idet3 dc = each
  alter idet4 dc = each
  op
  let now = totals[k]
  echo "point $&now $&v(rssi)" >> rssi.dat
  destroy
  let k = k + 1
end
.endc
.end
