* mirror_loop.sp  output cascode regulator loop gain, 0.3 nA to 1 uA
* ------------------------------------------------------------------
vdd  vdd  0    {vdd}
vvc  vc   0    {vdd-0.6}
ibn  vdd  vbn  25n

* ==================================================================
* Output device and cascode of one core channel
* ==================================================================
* The replica diode sets the gate, so the output device carries about
* the set current.  The copy error is taken against the current that
* actually enters Y.
iset  gate   0  1n
xrep  gate gate vc vc sky130_fd_pr__pfet_01v8_hvt l=0.5 w=1500 nf=2 mult=12 m=12
+ ad=217.5 as=217.5 pd=1500.58 ps=1500.58
xout  xo   gate vc vc sky130_fd_pr__pfet_01v8_hvt l=0.5 w=1500 nf=2 mult=12 m=12
+ ad=217.5 as=217.5 pd=1500.58 ps=1500.58
xcasc yin  co   xo xo sky130_fd_pr__pfet_01v8_lvt l=0.35 w=200 nf=4
+ ad=29 as=43.5 pd=101.16 ps=151.74
vy    yin  y    0

* ==================================================================
* Mirror and next stage
* ==================================================================
vout  load out  0
xload load load vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror y out vbn 0 vdd vc xo ro gate 0 mirror

* Tian probe between the regulator output and the cascode gate
vprobe co ro 0 ac 0
iprobe 0  co 0 ac 0

.control
set num_threads=1
set names = ( 300p 1n 10n 100n 1u )
let index = 0
foreach each 0.3e-9 1e-9 1e-8 1e-7 1e-6
  let index = index + 1
  alter iset dc = $each
  op
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1 1g
  let vx1 = v(co)
  let ix1 = i(vprobe)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 1g
  let vx1 = {$voltage_plot}.vx1
  let ix1 = {$voltage_plot}.ix1
  let vx2 = v(co)
  let ix2 = i(vprobe)
  let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop_out$names[$&index].dat loop_db loop_deg
  alter @iprobe[acmag] = 0
end
.endc
.end
