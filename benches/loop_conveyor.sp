* loop_conveyor.sp  conveyor loop gains, channel 1, 1 nA to 1 uA
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref ins1 in2 in3 in4 in1 in2 in3 in4 gd1 g2 g3 g4 g1 g2 g3 g4
+ vr vr out1 out2 out3 out4 rssi rssi
+ ri1 ci2 ci3 ci4 ci1 ci2 ci3 ci4 ro1 ro2 ro3 ro4 ro1 ro2 ro3 ro4 vdd vdd vdd chunorm_open

* Tian probes: IN loop between INF1 and INS1, D loop between the
* driver output and the gate line, XI loop between the regulator
* output and the input cascode gate.  A probe with no excitation is a
* short, so the loops that are not measured stay closed.
vprobe_in ins1 in1 0 ac 0
iprobe_in 0 ins1 0 ac 0
vprobe_d  g1 gd1 0 ac 0
iprobe_d  0 g1 0 ac 0
vprobe_xi ci1 ri1 0 ac 0
iprobe_xi 0 ci1 0 ac 0

.control
set num_threads=1
set levels = ( 1n 10n 100n 1u )
let index = 0
foreach each 1e-9 1e-8 1e-7 1e-6
  let index = index + 1
  alter idet1 dc = $each
  alter idet2 dc = 1e-8
  alter idet3 dc = 1e-8
  alter idet4 dc = 1e-8
  op

  * IN loop
  alter @vprobe_in[acmag] = 1
  alter @iprobe_in[acmag] = 0
  ac dec 20 0.1 1g
  let vx1 = v(ins1)
  let ix1 = i(vprobe_in)
  set voltage_plot = $curplot
  alter @vprobe_in[acmag] = 0
  alter @iprobe_in[acmag] = 1
  ac dec 20 0.1 1g
  let vx1 = {$voltage_plot}.vx1
  let ix1 = {$voltage_plot}.ix1
  let vx2 = v(ins1)
  let ix2 = i(vprobe_in)
  let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop_in$levels[$&index].dat loop_db loop_deg
  alter @iprobe_in[acmag] = 0

  * D loop
  alter @vprobe_d[acmag] = 1
  alter @iprobe_d[acmag] = 0
  ac dec 20 0.1 1g
  let vx1 = v(g1)
  let ix1 = i(vprobe_d)
  set voltage_plot = $curplot
  alter @vprobe_d[acmag] = 0
  alter @iprobe_d[acmag] = 1
  ac dec 20 0.1 1g
  let vx1 = {$voltage_plot}.vx1
  let ix1 = {$voltage_plot}.ix1
  let vx2 = v(g1)
  let ix2 = i(vprobe_d)
  let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop_d$levels[$&index].dat loop_db loop_deg
  meas ac crossing when loop_db=0 fall=1
  let wc = 2 * pi * crossing / 1e6
  if index = 1
    echo "wc_d_1n_mrad_s = $&wc"
  end
  if index = 2
    echo "wc_d_10n_mrad_s = $&wc"
  end
  if index = 3
    echo "wc_d_100n_mrad_s = $&wc"
  end
  if index = 4
    echo "wc_d_1u_mrad_s = $&wc"
  end
  alter @iprobe_d[acmag] = 0

  * XI loop
  alter @vprobe_xi[acmag] = 1
  alter @iprobe_xi[acmag] = 0
  ac dec 20 0.1 1g
  let vx1 = v(ci1)
  let ix1 = i(vprobe_xi)
  set voltage_plot = $curplot
  alter @vprobe_xi[acmag] = 0
  alter @iprobe_xi[acmag] = 1
  ac dec 20 0.1 1g
  let vx1 = {$voltage_plot}.vx1
  let ix1 = {$voltage_plot}.ix1
  let vx2 = v(ci1)
  let ix2 = i(vprobe_xi)
  let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop_xi$levels[$&index].dat loop_db loop_deg
  alter @iprobe_xi[acmag] = 0
end
.endc
.end
