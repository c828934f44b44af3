* mirror.sp  output mirror copy error and regulated drain level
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
xcasc yin  ro   xo xo sky130_fd_pr__pfet_01v8_lvt l=0.35 w=200 nf=4
+ ad=29 as=43.5 pd=101.16 ps=151.74
vy    yin  y    0

* ==================================================================
* Mirror and next stage
* ==================================================================
vout  load out  0
xload load load vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror y out vbn 0 vdd vc xo ro gate 0 mirror

.control
set num_threads=1
compose levels values 0.33n 1n 3.3n 10n 33n 100n 330n 1u
let k = 0
let worst = 0
let lowest = 0
let top_y = 0
let high = 0
let low = 1
while k < length(levels)
  alter iset dc = levels[k]
  op
  let err = 100 * (i(vout) / i(vy) - 1)
  if abs(err) > worst
    let worst = abs(err)
  end
  if k = 0
    let lowest = err
  end
  let level = v(vc) - v(xo)
  if level > high
    let high = level
  end
  if level < low
    let low = level
  end
  let top_y = v(y)
  let vds1 = v(xmirror.source_in)
  let casc = v(y) - v(xmirror.source_in)
  let iy = i(vy)
  echo "level $&iy err $&err y $&top_y vc_xo $&level vds1 $&vds1 vds_mc1 $&casc"
  destroy
  let k = k + 1
end
let spread = 1000 * (high - low)
echo "copy_err_pct = $&worst"
echo "copy_err_low_pct = $&lowest"
echo "y_top_v = $&top_y"
echo "vc_xo_min_v = $&low"
echo "xo_spread_mv = $&spread"
.endc
.end
