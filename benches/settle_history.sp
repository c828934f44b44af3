* settle_history.sp  settle step after a supply ramp and a decade's change
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  dc {vdd} pwl(0 0 10u {vdd})
vnext vnext 0  dc {vdd} pwl(0 0 10u {vdd})
xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm

* Inputs of (1 uA, 1 nA, 1 nA, 1 nA) from the ramp, every input to
* 25 nA at 5 ms, then IN4 to 250 nA at 6 ms.  The operating point
* takes the dc values, the settled state after the last step.
istep1 in1 vref dc 0 pwl(0 975n 5m 975n 5.0001m 0)
istep2 in2 vref dc 0 pwl(0 -24n 5m -24n 5.0001m 0)
istep3 in3 vref dc 0 pwl(0 -24n 5m -24n 5.0001m 0)
istep4 in4 vref dc 0 pwl(0 -249n 5m -249n 5.0001m -225n 6m -225n 6.0001m 0)

* The pulses only place breakpoints, at most 40 ns apart from just
* before the last step to the end, so that the step is resolved while
* the ramp and the history take longer steps.  A pulse of zero width
* places none, and 20 ns read the same settling within 1 ns.
vfine fine 0 pulse(0 1 5.999m 40n 39n 1n 80n)
rfine fine 0 1k

.control
set num_threads=1
alter idet1 dc = 25n
alter idet2 dc = 25n
alter idet3 dc = 25n
alter idet4 dc = 250n

* final values after the last step
op
echo "start 6e-3 6.08e-3" > settle.final
echo "ramp 0 5e-3" >> settle.final
echo "final $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" >> settle.final
destroy

save i(vout1) i(vout2) i(vout3) i(vout4) v(vdd)
+ v(xdut.xopen.xmirror1.n) v(xdut.xopen.xmirror2.n)
+ v(xdut.xopen.xmirror3.n) v(xdut.xopen.xmirror4.n)
+ v(xdut.xopen.xmirror1.nt) v(xdut.xopen.xmirror2.nt)
+ v(xdut.xopen.xmirror3.nt) v(xdut.xopen.xmirror4.nt)
tran 20n 6.08m 0 2u
wrdata settle.dat i(vout1) i(vout2) i(vout3) i(vout4)

* neutralizer outputs against both rails of their stage from the ramp
* to the step: VDD above N, and N above the tail node
wrdata settle.range v(vdd) v(xdut.xopen.xmirror1.n) v(xdut.xopen.xmirror1.nt)
+ v(xdut.xopen.xmirror2.n) v(xdut.xopen.xmirror2.nt)
+ v(xdut.xopen.xmirror3.n) v(xdut.xopen.xmirror3.nt)
+ v(xdut.xopen.xmirror4.n) v(xdut.xopen.xmirror4.nt)
.endc
.end
