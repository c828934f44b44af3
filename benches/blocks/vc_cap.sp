* vc_cap.sp  capacitance on VC at the settled step, by device
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm

.control
set num_threads=1
alter idet1 dc = 25n
alter idet2 dc = 25n
alter idet3 dc = 25n
alter idet4 dc = 250n
op

* Mout at 77 nA and at 769 nA: gate to VC is cgg less the gate-drain
* part, and the drain junction sits between XO and the VC well.
let mout_cgg = @m.xdut.xopen.xcore.xmout1.msky130_fd_pr__pfet_01v8_hvt[cgg]
let mout_cgd = @m.xdut.xopen.xcore.xmout1.msky130_fd_pr__pfet_01v8_hvt[cgd]
let mout_cbd = @m.xdut.xopen.xcore.xmout1.msky130_fd_pr__pfet_01v8_hvt[cbd]
let step_cgg = @m.xdut.xopen.xcore.xmout4.msky130_fd_pr__pfet_01v8_hvt[cgg]
let step_cgd = @m.xdut.xopen.xcore.xmout4.msky130_fd_pr__pfet_01v8_hvt[cgd]
let itot_cdd = @m.xdut.xopen.xbias.xitot.xmco.msky130_fd_pr__pfet_01v8[cdd]
let buffer_cgg = @m.xdut.xopen.xbuffer.xm2.msky130_fd_pr__nfet_01v8[cgg]
let follower_cgg = @m.xdut.xopen.xbias.xbiasgen.xmfo.msky130_fd_pr__nfet_01v8_lvt[cgg]
print mout_cgg mout_cgd mout_cbd step_cgg step_cgd itot_cdd buffer_cgg follower_cgg
.endc
.end
