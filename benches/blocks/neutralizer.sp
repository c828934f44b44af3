* neutralizer.sp  drain neutralizer's range, leak and power-up
* ------------------------------------------------------------------
* Plain deck behind a signoff corner header, with the mirror cell's
* netlist.  XO, VC and the gate line are handed to ideal sources that
* follow the supply, so what is left is the neutralizer's own DC path.
.param vdd = 1.8

* supply ramp, gate line at its level 1 ms later, step on top
vramp ramp 0    dc 1 pwl(0 0 10u 1)
vgate ready 0   dc 1 pwl(0 0 1m 1)
vstep step 0    dc 0 pwl(0 0 1 0)
bvdd  vdd  0    v = {vdd} * v(ramp)

* levels of the settle bench's operating point at 25 nA
bvc   vc   0    v = max(v(vdd) - 0.55, 0)
bxo   xo   0    v = max(v(vdd) - 0.73, 0)
bg    g    0    v = max(v(vdd) - 1.166, 0) * v(ready) + v(step)
bbn   vdd  vbn  i = 25n * v(ramp)
bin   vdd  y    i = 25n * v(ramp)

vout  load out  0
xload load load vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror y out vbn 0 vdd vc xo ro g 0 mirror

.control
set num_threads=1
save v(vdd) v(xo) v(xmirror.n) v(xmirror.nt) v(xmirror.pub)
tran 1u 6m
let top = v(vdd) - v(xmirror.n)
let bottom = v(xmirror.n) - v(xmirror.nt)
meas tran top_5ms find top at=5m
meas tran bottom_5ms find bottom at=5m
meas tran n_xo_5ms find v(xmirror.n) at=5m
wrdata neutralizer.ramp v(vdd) v(xo) v(xmirror.n) v(xmirror.nt) v(xmirror.pub)
destroy

* from the operating point the gate line falls by n UT ln 10 in 1 us
* and N jumps twice as far; the amplifier has settled 15 us later
alter @vramp[pwl] = [ 0 1 1 1 ]
alter @vgate[pwl] = [ 0 1 1 1 ]
alter @vstep[pwl] = [ 0 0 10u 0 11u -0.087 ]
save v(xo) v(xmirror.n)
tran 10n 30u
let swing = v(xmirror.n) - v(xo)
meas tran start find swing at=9u
meas tran jump find swing at=25u
wrdata neutralizer.step swing
destroy

* the same step held for 2 s: the diodes bring N back to XO, and the
* share of the swing lost in 10 us follows from their time constant
save v(xo) v(xmirror.n)
tran 100u 2 0 1m
let swing = v(xmirror.n) - v(xo)
meas tran rest find swing at=5u
meas tran held_1ms find swing at=1m
meas tran held_100ms find swing at=100m
meas tran held_2s find swing at=2
let tau_ms = 99 / ln((held_1ms - rest) / (held_100ms - rest))
let leak_10us_pct = 100 * (1 - exp(-0.01 / tau_ms))
print tau_ms leak_10us_pct
.endc
.end
