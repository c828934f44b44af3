* gmid.sp  weak-inversion sweep of the translinear device candidates
* ------------------------------------------------------------------
* Run by make gmid in build/gmid, where it writes corner.spice with the kit
* library and temperature of each corner.  Not a sign-off bench.
.include corner.spice

* candidates at W/L = 500, source and well at 0, VSD = 0.15 V
vg  g  0 0
vd1 d1 0 -0.15
vd2 d2 0 -0.15
vd3 d3 0 -0.15
vd4 d4 0 -0.15
vd5 d5 0 -0.15
vd6 d6 0 -0.15
xm1 d1 g 0 0 sky130_fd_pr__pfet_01v8     l=0.5  w=250 nf=2 ad=36.3 as=72.5 pd=251 ps=502
xm2 d2 g 0 0 sky130_fd_pr__pfet_01v8     l=1    w=500 nf=2 ad=72.5 as=145  pd=501 ps=1002
xm3 d3 g 0 0 sky130_fd_pr__pfet_01v8_hvt l=0.5  w=250 nf=2 ad=36.3 as=72.5 pd=251 ps=502
xm4 d4 g 0 0 sky130_fd_pr__pfet_01v8_hvt l=1    w=500 nf=2 ad=72.5 as=145  pd=501 ps=1002
xm5 d5 g 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.5  w=250 nf=2 ad=36.3 as=72.5 pd=251 ps=502
xm6 d6 g 0 0 sky130_fd_pr__pfet_01v8_hvt l=0.35 w=175 nf=2 ad=25.4 as=50.8 pd=176 ps=352

* One gate line as drawn, Min (10 units) and Mout (12 units) of
* W 1500 nf 2 at L 0.5, beside the same W/L at L 0.35
vlong   glong  0 dc 0 ac 1
vshort  gshort 0 dc 0 ac 1
vdlong  dlong  0 -0.2
vdshort dshort 0 -0.2
xminl  dlong  glong  0 0 sky130_fd_pr__pfet_01v8_hvt l=0.5  w=1500 nf=2 ad=217.5 as=435   pd=1501.2 ps=3002.3 m=10
xmoutl dlong  glong  0 0 sky130_fd_pr__pfet_01v8_hvt l=0.5  w=1500 nf=2 ad=217.5 as=435   pd=1501.2 ps=3002.3 m=12
xmins  dshort gshort 0 0 sky130_fd_pr__pfet_01v8_hvt l=0.35 w=1050 nf=2 ad=152.3 as=304.5 pd=1051.2 ps=2102.3 m=10
xmouts dshort gshort 0 0 sky130_fd_pr__pfet_01v8_hvt l=0.35 w=1050 nf=2 ad=152.3 as=304.5 pd=1051.2 ps=2102.3 m=12

.control
set num_threads=1
set names = ( pfet_l0p5 pfet_l1 hvt_l0p5 hvt_l1 lvt_l0p5 hvt_l0p35 )
dc vg 0.4 -1.1 -0.002
let index = 0
foreach device 1 2 3 4 5 6
  let index = index + 1
  let id_square = abs(i(vd$device)) / 500
  let gm_id = abs(deriv(ln(abs(i(vd$device))), v(g)))

  * slope factor from the steepest point, sweep ends left out because
  * deriv is one-sided there
  let inner = gm_id[25,725]
  let n_ut = 1 / vecmax(inner)
  let ratio = gm_id * n_ut
  echo "$names[$&index]: n*UT = $&n_ut V"

  * gm n UT / ID at 10 fA to 100 pA per square
  foreach level 1e-14 1e-13 1e-12 1e-11 1e-10
    meas dc vsg_at find v(g) when id_square = $level
    meas dc ratio_at find ratio when id_square = $level
    let vsg = -vsg_at
    echo "$names[$&index] $level A/sq: gm*n*UT/ID = $&ratio_at  VSG = $&vsg"
  end
end
destroy all

* gate-line capacitance at 100 kHz with Min at 1 uA and at 1 nA
foreach target 1e-6 1e-9
  foreach length long short
    dc v$length -1 0 0.002
    let min_current = abs(i(vd$length)) * 10 / 22
    let gate = v(g$length)
    let k = 0
    while min_current[k] > $target
      let k = k + 1
    end
    let bias = gate[k]
    set gate_bias = "$&bias"
    destroy
    alter v$length dc = $gate_bias
    ac lin 1 100k 100k
    let picofarads = 1e12 * abs(imag(i(v$length))) / (2 * pi * 1e5)
    echo "gate line $length at $target A in Min: $&picofarads pF"
    destroy
    alter v$length dc = 0
  end
end
.endc
.end
