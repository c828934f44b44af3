* loop_regulator.sp  drain regulator loop gains, channel 1
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 in1 in2 in3 in4 g1 g2 g3 g4 g1 g2 g3 g4
+ vr vr out1 out2 out3 out4 rssi rssi
+ rin ci2 ci3 ci4 cin ci2 ci3 ci4 rout co2 co3 co4 cout co2 co3 co4
+ vdd vdd vdd chunorm_open

* ==================================================================
* Probes
* ==================================================================
* Tian probes between each regulator's output and its cascode gate.
* A probe with no excitation is a short, so every loop that is not
* being measured stays closed.
vprobe_in  cin  rin  0 ac 0
iprobe_in  0    cin  0 ac 0
vprobe_out cout rout 0 ac 0
iprobe_out 0    cout 0 ac 0

.control
set num_threads=1

* Channel 1 at 0.3 nA, 1 nA, 10 nA, 100 nA and 1 uA.  The other three
* inputs bring the total to 1 uA, so that input 1 and output 1 carry
* the same current and both regulators see it.
set cases = ( 300p 1n 10n 100n 1u )
compose first  values 3e-10    1e-9   1e-8   1e-7 1e-6
compose others values 333.2e-9 333e-9 330e-9 3e-7 1e-9
let index = 0
while index < length(first)
  alter idet1 dc = first[index]
  alter idet2 dc = others[index]
  alter idet3 dc = others[index]
  alter idet4 dc = others[index]
  let number = index + 1
  op
  echo "case $cases[$&number] out1 $&i(vout1) xi1 $&v(xdut.xi1) xo1 $&v(xdut.xo1)"

  foreach side in out
    set vprobe = vprobe_$side
    set iprobe = iprobe_$side
    alter $vprobe acmag = 1
    alter $iprobe acmag = 0
    ac dec 20 0.1 1g
    let vx1 = v(c$side)
    let ix1 = i($vprobe)
    set voltage_plot = $curplot
    alter $vprobe acmag = 0
    alter $iprobe acmag = 1
    ac dec 20 0.1 1g
    let vx1 = {$voltage_plot}.vx1
    let ix1 = {$voltage_plot}.ix1
    let vx2 = v(c$side)
    let ix2 = i($vprobe)
    let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    wrdata loop_$side$cases[$&number].dat loop_db loop_deg
    alter $iprobe acmag = 0
  end

  destroy all
  let index = index + 1
end
.endc
.end
