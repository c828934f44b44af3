* gmid.sp  weak-inversion sweep of the translinear device candidates
* ------------------------------------------------------------------
* Run by make gmid, which writes build/gmid/corner.spice with the kit
* library and temperature of each corner.  Not a sign-off bench.
.include build/gmid/corner.spice

* candidates at W/L = 500, source and well at 0, VSD = 0.15 V
vg  g  0 0
vd1 d1 0 -0.15
vd2 d2 0 -0.15
vd3 d3 0 -0.15
vd4 d4 0 -0.15
vd5 d5 0 -0.15
xm1 d1 g 0 0 sky130_fd_pr__pfet_01v8     l=0.5 w=250 nf=2 ad=36.3 as=72.5 pd=251 ps=502
xm2 d2 g 0 0 sky130_fd_pr__pfet_01v8     l=1   w=500 nf=2 ad=72.5 as=145  pd=501 ps=1002
xm3 d3 g 0 0 sky130_fd_pr__pfet_01v8_hvt l=0.5 w=250 nf=2 ad=36.3 as=72.5 pd=251 ps=502
xm4 d4 g 0 0 sky130_fd_pr__pfet_01v8_hvt l=1   w=500 nf=2 ad=72.5 as=145  pd=501 ps=1002
xm5 d5 g 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.5 w=250 nf=2 ad=36.3 as=72.5 pd=251 ps=502

.control
set num_threads=1
set names = ( pfet_l0p5 pfet_l1 hvt_l0p5 hvt_l1 lvt_l0p5 )
dc vg 0.4 -1.1 -0.002
let index = 0
foreach device 1 2 3 4 5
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
.endc
.end
