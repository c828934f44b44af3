* ------------------------------------------------------------------
* fixture.spice  supplies, detectors, reference and output loads
* ------------------------------------------------------------------
* Detector currents are the parameters in1 to in4.  Each detector is a
* current sink with 1 GOhm and 1 pF, returned to the 0.3 V reference.
.param in1 = 100n in2 = 100n in3 = 100n in4 = 100n

* ==================================================================
* References
* ==================================================================
* Each bench sets its own vdd and vnext (the next stage's supply), so
* that the next stage's current stays out of the IP's power.
vss   vss   0     0
vref  vref  0     0.3
rref  iref  vss   1G

* The reference sink is powered from VDD and needs headroom, as the
* one on a chip does. An ideal 1 uA sink pulled the pin to -7 V while
* VDD was still low. At 1.4 V and above, with the pin above 0.3 V, it
* draws 1 uA to within 1 ppm.
biref iref  vss   i = 1u * min(max(v(vdd) / 1.4, 0), 1) * (1 - exp(-max(v(iref), 0) / 0.02))

* ==================================================================
* Detectors
* ==================================================================
idet1 in1   vref  {in1}
rdet1 in1   vref  1G
cdet1 in1   vref  1p
idet2 in2   vref  {in2}
rdet2 in2   vref  1G
cdet2 in2   vref  1p
idet3 in3   vref  {in3}
rdet3 in3   vref  1G
cdet3 in3   vref  1p
idet4 in4   vref  {in4}
rdet4 in4   vref  1G
cdet4 in4   vref  1p

* ==================================================================
* Next stage: a diode-connected pfet_01v8 on every output
* ==================================================================
vout1 load1 out1  0
vout2 load2 out2  0
vout3 load3 out3  0
vout4 load4 out4  0
xload1 load1 load1 vnext vnext sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 load2 load2 vnext vnext sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 load3 load3 vnext vnext sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 load4 load4 vnext vnext sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RSSI pin load
crssi rssi  vss   2p
