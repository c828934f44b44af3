* loop_regulator.sp  cascode regulator loop gains, channel 1
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 in1 in2 in3 in4 g1 g2 g3 g4 g1 g2 g3 g4
+ vr vr out1 out2 out3 out4 rssi rssi
+ ri1 ri2 ri3 ri4 ri1 ri2 ri3 ri4 ro1 co2 co3 co4 co1 co2 co3 co4 vdd vdd vdd chunorm_open

* ==================================================================
* Probes
* ==================================================================
* Tian probes.  A probe with no excitation is a short, so every loop
* that is not being measured stays closed.

* output regulator, between its output and the output cascode gate
vprobe_ro co1 ro1 0 ac 0
iprobe_ro 0   co1 0 ac 0

.control
set num_threads=1

* Output 1 at 0.3 nA, 1 nA, 10 nA, 100 nA and 1 uA.  The other three
* inputs take the rest of the total.
set cases = ( 300p 1n 10n 100n 1u )
compose first  values 1e-9 1e-9   1e-8   1e-7 1e-6
compose others values 1e-6 333e-9 330e-9 3e-7 1e-9
let index = 0
while index < length(first)
  alter idet1 dc = first[index]
  alter idet2 dc = others[index]
  alter idet3 dc = others[index]
  alter idet4 dc = others[index]
  let number = index + 1
  op
  echo "case $cases[$&number] out1 $&i(vout1) xo1 $&v(xdut.xo1) vc $&v(xdut.vc)"

  * output regulator
  alter @vprobe_ro[acmag] = 1
  alter @iprobe_ro[acmag] = 0
  ac dec 20 0.1 1g
  let vx1 = v(co1)
  let ix1 = i(vprobe_ro)
  set voltage_plot = $curplot
  alter @vprobe_ro[acmag] = 0
  alter @iprobe_ro[acmag] = 1
  ac dec 20 0.1 1g
  let vx1 = {$voltage_plot}.vx1
  let ix1 = {$voltage_plot}.ix1
  let vx2 = v(co1)
  let ix2 = i(vprobe_ro)
  let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop_out$cases[$&number].dat loop_db loop_deg
  alter @iprobe_ro[acmag] = 0

  destroy all
  let index = index + 1
end
.endc
.end
