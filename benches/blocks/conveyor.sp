* conveyor.sp  four conveyors on the core, ideal rails and bias
* ------------------------------------------------------------------
* Ideal stand-ins: VR, Itot, CO, VD0, the bias currents and the
* mirror inputs, so that the conveyors and the core are seen alone.
.param vrail = {vdd - 0.6}
.param vshift = 0.45

vdd   vdd  0 {vdd}
vr    vr   0 {vrail}
vref  vref 0 0.3
vd0   vd0  0 0.47
itot  vdd  vc 1u
eco   co_hi 0 vc 0 1
vco   co_hi co {vshift}

* detectors: sinks with 1 GOhm and 1 pF to VREF
idet1 in1 vref 100n
idet2 in2 vref 1n
idet3 in3 vref 1n
idet4 in4 vref 1n
rdet1 in1 vref 1G
rdet2 in2 vref 1G
rdet3 in3 vref 1G
rdet4 in4 vref 1G
cdet1 in1 vref 1p
cdet2 in2 vref 1p
cdet3 in3 vref 1p
cdet4 in4 vref 1p

* bias currents
inb1 vdd nb1 100n
inb2 vdd nb2 100n
inb3 vdd nb3 100n
inb4 vdd nb4 100n
ipb1 pb1 0 100n
ipb2 pb2 0 100n
ipb3 pb3 0 100n
ipb4 pb4 0 100n

* mirror inputs held at 0.4 V
vy1 y1 0 0.4
vy2 y2 0 0.4
vy3 y3 0 0.4
vy4 y4 0 0.4

xconveyor1 vdd 0 vref vd0 in1 in1 d1 g1 nb1 pb1 vr xi1 ci1 xr conveyor
xconveyor2 vdd 0 vref vd0 in2 in2 d2 g2 nb2 pb2 vr xi2 ci2 xr conveyor
xconveyor3 vdd 0 vref vd0 in3 in3 d3 g3 nb3 pb3 vr xi3 ci3 xr conveyor
xconveyor4 vdd 0 vref vd0 in4 in4 d4 g4 nb4 pb4 vr xi4 ci4 xr conveyor
xcore vr vc g1 g2 g3 g4 d1 d2 d3 d4 y1 y2 y3 y4 ci1 ci2 ci3 ci4 co co co co
+ xi1 xi2 xi3 xi4 xo1 xo2 xo3 xo4 0 core

.control
set num_threads=1
compose p1 values 1e-6 1e-6 1e-6 100e-9 31.6e-9 1e-9 1e-6 25e-9
compose p2 values 1e-6 1e-6 1e-9 1e-9   1e-9   1e-9 1e-7 25e-9
compose p3 values 1e-6 1e-6 1e-9 1e-9   1e-9   1e-9 1e-8 25e-9
compose p4 values 1e-6 1e-9 1e-9 1e-9   1e-9   1e-9 1e-9 250e-9
let k = 0
while k < length(p1)
  alter idet1 dc = p1[k]
  alter idet2 dc = p2[k]
  alter idet3 dc = p3[k]
  alter idet4 dc = p4[k]
  op
  let sum = p1[k] + p2[k] + p3[k] + p4[k]
  let e1 = 100*(i(vy1)/(1e-6*p1[k]/sum) - 1)
  let e2 = 100*(i(vy2)/(1e-6*p2[k]/sum) - 1)
  let e3 = 100*(i(vy3)/(1e-6*p3[k]/sum) - 1)
  let e4 = 100*(i(vy4)/(1e-6*p4[k]/sum) - 1)
  let in_mv = 1000*(v(in4) - 0.3)
  echo "pattern $&k err $&e1 $&e2 $&e3 $&e4 in4_mv $&in_mv d1 $&v(d1) d4 $&v(d4) g1 $&v(g1) g4 $&v(g4)"
  destroy
  let k = k + 1
end
.endc
.end
