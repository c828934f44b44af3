* core.sp  translinear core alone, ideal rails and gate loops
*-----------------------------------------------------------------------
* Ideal stand-ins set VR, Itot and the gate lines so that the core's own
* share error is seen apart from the conveyors and mirrors.

.param vrail = {vdd - 0.6}
.param vshift = 0.45

vdd  vdd  0 {vdd}
vr   vr   0 {vrail}
itot vdd  vc 1u

* bias voltages below each well
vshi cil 0 {vrail - vshift}
eco2 co 0 vc 0 1 
vsho co co_lo {vshift}

* gate loops: each gate follows its D line 0.5 V up, a diode connection
* that keeps the input cascode saturated from 1 nA to 1 uA
iin1 d1 0 100n
iin2 d2 0 1n
iin3 d3 0 1n
iin4 d4 0 1n
eg1 gs1 0 d1 0 1
vls1 g1 gs1 0.5
eg2 gs2 0 d2 0 1
vls2 g2 gs2 0.5
eg3 gs3 0 d3 0 1
vls3 g3 gs3 0.5
eg4 gs4 0 d4 0 1
vls4 g4 gs4 0.5

* mirror inputs held at 0.4 V
vy1 y1 0 0.4
vy2 y2 0 0.4
vy3 y3 0 0.4
vy4 y4 0 0.4

* operating point hints
.nodeset v(g1)={vrail-0.35} v(g2)={vrail-0.2} v(g3)={vrail-0.2} v(g4)={vrail-0.2} v(vc)={vrail}
.nodeset v(d1)=0.5 v(d2)=0.5 v(d3)=0.5 v(d4)=0.5

xcore vr vc g1 g2 g3 g4 d1 d2 d3 d4 y1 y2 y3 y4 cil cil cil cil co_lo co_lo co_lo co_lo
+ xi1 xi2 xi3 xi4 xo1 xo2 xo3 xo4 0 core

.control
set num_threads=1
let worst = 0
compose p1 values 1e-6 1e-6 1e-6 100e-9 31.6e-9 1e-9 10e-9 1e-6 1e-6 1e-9
compose p2 values 1e-6 1e-6 1e-9 1e-9   1e-9   1e-9 1e-9  100e-9 1e-6 1e-9
compose p3 values 1e-6 1e-6 1e-9 1e-9   1e-9   1e-9 1e-9  10e-9  1e-9 1e-9
compose p4 values 1e-6 1e-9 1e-9 1e-9   1e-9   1e-9 1e-9  1e-9   1e-9 1e-9
let k = 0
while k < length(p1)
  alter iin1 dc = p1[k]
  alter iin2 dc = p2[k]
  alter iin3 dc = p3[k]
  alter iin4 dc = p4[k]
  op
  let sum = p1[k] + p2[k] + p3[k] + p4[k]
  let e1 = 100*(i(vy1)/(1e-6*p1[k]/sum) - 1)
  let e2 = 100*(i(vy2)/(1e-6*p2[k]/sum) - 1)
  let e3 = 100*(i(vy3)/(1e-6*p3[k]/sum) - 1)
  let e4 = 100*(i(vy4)/(1e-6*p4[k]/sum) - 1)
  let vcr = v(vc) - v(vr)
  print e1 e2 e3 e4 vcr v(g1) v(d1) v(vc) v(co_lo) i(vy1) i(vy2)
  let k = k + 1
end

* one mirror input forced to 0.2 V and then 0.5 V, inputs (1000, 1, 1, 1) nA
alter iin1 dc = 1e-6
alter iin2 dc = 1e-9
alter iin3 dc = 1e-9
alter iin4 dc = 1e-9
alter vy2 dc = 0.2
op
set low2 = $&i(vy2)
set low1 = $&i(vy1)
alter vy2 dc = 0.5
op
let shift2 = 100*(i(vy2)/$low2 - 1)
let shift1 = 100*(i(vy1)/$low1 - 1)
echo "y2_shift_pct = $&shift2"
echo "y1_shift_pct = $&shift1"
.endc
.end
