* settle.sp  IN4 steps 25 to 250 nA and back, others at 25 nA
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm

* The operating point takes the dc value, the transient the steps.
istep4 in4 vref dc 250n pwl(0 25n 20u 25n 20.1u 250n 120u 250n 120.1u 25n)

.control
set num_threads=1
alter idet1 dc = 25n
alter idet2 dc = 25n
alter idet3 dc = 25n
alter idet4 dc = 0

* final values after each step
op
echo "start 20e-6 120e-6" > settle.final
echo "final $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" >> settle.final
destroy
alter istep4 dc = 25n
op
echo "down 120e-6 420e-6" >> settle.final
echo "final_down $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" >> settle.final
destroy
alter istep4 dc = 250n

save i(vout1) i(vout2) i(vout3) i(vout4)
tran 20n 420u
wrdata settle.dat i(vout1) i(vout2) i(vout3) i(vout4)
.endc
.end
