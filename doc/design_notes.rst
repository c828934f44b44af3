.. ------------------------------------------------------------------
.. design_notes.rst  sizing notes for the Chunorm schematic
.. ------------------------------------------------------------------

==========================
Chunorm design notes
==========================

1. Translinear device
=====================

The translinear pairs are pfet_01v8_hvt devices of L = 0.5 um at
W/L = 30 000. Each device is built from units of two 750 um fingers
that share their drain (W = 1500, nf = 2), Min from 10 units and Mout
from 12, so that Mout is 1.2 times Min. Each sits in its own n-well
potential with source and well tied, Min at VR and Mout at VC.

The weak-inversion sweep in ``benches/gmid.sp`` (``make gmid``, plain
ngspice with the kit's combined library in the simulator's HSPICE mode,
as in sign-off, at VSD = 0.15 V) compares the two candidate lengths of
the hvt device. The table below gives gm n UT / ID at each current per
square. At W/L = 30 000 an input of 1 nA is 3.3e-14 A per square and
1 uA is 3.3e-11 A per square.

==================  ========  =======  =======  =======  =======  =======
Device (corner)     n UT (V)  1e-14    1e-13    1e-12    1e-11    1e-10
==================  ========  =======  =======  =======  =======  =======
hvt L 0.5 (tt)      0.0376    0.976    0.999    0.998    0.989    0.959
hvt L 0.35 (tt)     0.0361    0.976    1.000    0.997    0.984    0.943
hvt L 0.5 (ss 0)    0.0341    0.977    1.000    0.998    0.984    0.944
hvt L 0.35 (ss 0)   0.0330    0.978    1.000    0.996    0.978    0.925
hvt L 0.5 (ff 70)   0.0433    0.950    0.997    1.000    0.993    0.973
hvt L 0.35 (ff 70)  0.0410    0.955    0.998    0.999    0.990    0.961
==================  ========  =======  =======  =======  =======  =======

The same bench measures one gate line as drawn (Min and Mout of one
channel, at 100 kHz). The table below gives its capacitance.

==================  ==============  ==============
Gate line           Min at 1 nA     Min at 1 uA
==================  ==============  ==============
L 0.5 (tt, ss, ff)  39, 38, 42 pF   41, 40, 42 pF
L 0.35 (tt, ss, ff) 22, 22, 24 pF   23, 23, 24 pF
==================  ==============  ==============

L = 0.35 um halves the gate-line capacitance, but it bends 0.5 to 0.6%
more at 1e-11 A per square and 1.5 to 2% more at 1e-10. In the core
testbench ``benches/blocks/core.sp`` (ideal rails, ideal gate loops,
schematic core, passive cascodes) the worst share error was 3.9% at tt,
5.9% at ss_cold and 3.5% at ff_hot at L = 0.35 um, against 2.5%, 4.0%
and 1.5% at L = 0.5 um with the same W/L and unit count. A wider L =
0.35 um device (W/L 43 000) still read 3.0% and 4.7%. The share error
at typical is the binding row, so L = 0.5 um was kept. The eight
translinear devices hold 0.066 mm2 of gate (Min 7500 um2 and Mout
9000 um2 in each channel), and each gate line carries 38 to 42 pF.

The ratio never stays flat over three decades. It peaks near 1e-13 A
per square and falls on both sides, on the low side because of drain
leakage and on the high side because of moderate inversion. The
criterion gm n UT / ID >= 0.98 at 1 uA on ss at 0 C would need W/L of
about 300 000, where an input of 1 nA sits below the leakage floor, so
the size was chosen for the smallest loop error over the worst input
patterns.

The number of device instances matters at sub-nA currents. Every BSIM4
instance carries the card's gbmin of 1e-12 S across its drain junction,
and at a few hundred mV of VSD each instance adds about 0.5 pA to its
drain. In the core testbench at L = 0.35 um, the devices drawn as 100
and 120 instances of W = 100 um read 12.4% at tt, against 3.9% as 10
and 12 instances of W = 1000 um, with the 0.33 nA outputs reading high.
Units of two long fingers keep the count to 10 and 12.

2. Cascodes and drain regulators
================================

Every Min and Mout has a pfet_01v8_lvt cascode (W = 200 um in four
fingers, L = 0.35 um) in its own well, with its well on its source. The
gate of each cascode is driven by a regulator that holds the
translinear drain at a fixed level below its well, so every Min works
at one VSD and every Mout at one VSD whatever the channel's current.
Drain effects are then common to all channels and cancel in the
normalization, and a falling output no longer has to move its drain
node through its own current.

The input regulator sits in the conveyor. An nfet_01v8 pair compares
XI with XR, a level made by 100 nA in a 2 MOhm high-resistance poly
resistor below VR (0.21 V at tt) and shared by the four channels. Its
tail is a tenth of the channel current, copied by one finger of Min
(MCP), so the regulator keeps the same loop shape from 0.3 nA to 1 uA.
Its 5 pF MIM capacitor returns to the gate line, so the cascode gate
follows a step of the gate line and the regulator only trims the
difference. Returned to VSS, the same capacitor had to be slewed by a
tail of 0.1 nA after a channel fell from 1 uA to 1 nA, and the 1 nA
channels of the steps bench were still 5.7% high 10 ms later.

The output regulator sits in the mirror cell. A same-type nfet_01v8
pair compares XO with VC at a density and current ratio of 64, which
puts XO about n UT ln 64 below VC (0.13 to 0.17 V over the corners).
Its tail is about a seventh of the output current, clamped near 10 nA,
and its 1.5 pF capacitor also returns to the gate line.

``loop_regulator`` opens both regulators of channel 1 on their port
pairs of ``chunorm_open`` with the channel at 0.3 nA, 1 nA, 10 nA,
100 nA and 1 uA. The input regulator keeps 82 to 92 degrees and the
output regulator 55 to 84 degrees over the three corners, lowest at
0.3 nA on ff_hot (``signoff sim``, extracted core).

3. Conveyor
===========

The conveyor holds IN at VREF with a 2 nA OTA (hvt PMOS pair, 3.6 pF of
MIM on Mc's gate) driving an nfet_01v8_lvt cascode Mc of W/L = 20. The
gate line is driven by a degenerated nfet_01v8_lvt pair whose inputs are
lifted from D and VD0 by matched lvt PMOS level shifters. The pair's
output side has a 1.3 MOhm load to VDD and the other side drains
straight to VDD, so that the balance level of G sits one follower
VGS and about 0.65 V below VDD, which tracks VR. An nfet_01v8_lvt
follower of 2.5 uA drives the gate line. The gain from D to G is about
2.5. D integrates on a 40 pF pfet accumulation capacitor (well on VSS)
in series with a 10 kOhm zero placed on the follower's pole.

The gate-line loop has three poles that scale with the channel
current or sit near its crossover: the integrator on CD, Min's drain
node (about 8 pF at L = 0.5 um) and the follower on the 40 pF gate line.
Its crossover is 0.64 to 0.73 Mrad/s at 1 uA and about 0.25 Mrad/s at
250 nA, with 54 to 70 degrees of margin at every decade
(``loop_conveyor`` in the sign-off run), so a step from 25 to 250 nA
still needs 16 to 22 us to settle (section 7).

4. Output mirror
================

The output mirror is a low-voltage cascode of nfet_01v8 (10/8 main
devices in two fingers, 40/1 cascodes). Each cell biases its cascode
from its own current: a tenth of the channel current feeds a long
diode (MBI), which holds VDS of M1 near 0.10 V at 0.33 nA and 0.16 V at
1 uA. One shared VBN could not do both, because the cascode's VDS falls
by 2 n UT ln 3000 over that range. In ``benches/blocks/mirror.sp``
(schematic) the copy error at 0.33 nA is 0.51% at tt, 0.38% at ss_cold,
0.73% at ff_hot and 0.58% at ff, 1.62 V, 70 C, at most 0.35% from 1 nA
to 1 uA, and Y at 1 uA is 0.553 to 0.626 V. About 0.3 points of the
0.33 nA error is gbmin on MC2's drain.

5. Drawn core and Itot source
=============================

The core is drawn by ``layout/core.tcl``. Each well holds its four
devices as groups of eight units, each group a palindrome of a rotated
order (1234 4321, then 2341 1432 and so on), so every device has the
same centroid and the same neighbours. Every group has a dummy finger
at each end and an n-tap column beside it. The gate lines G1 to G4 run
in metal 2 across both wells, and the source straps and drain buses run
in metal 2 at the bottom. Each cascode sits in its own well below its
device. A VSS tap ring surrounds the cell. The Itot pair is drawn by
``layout/itot.tcl`` as one row (in out out in in out out in in out)
with dummies at both ends, so the two centroids lie a fifth of a unit
(about 1.1 um) apart.

The table below gives the drawn cells (``make layout``, ``signoff run
signoff/core.toml``).

=========  ==================  =========  ===================
Cell       Size                Area       Instances extracted
=========  ==================  =========  ===================
core       177.8 x 820.4 um    0.146 mm2  230 (20 per Min, 24 per Mout)
itot       64.9 x 54.2 um      0.0035 mm2 30
=========  ==================  =========  ===================

The core is over its 0.12 mm2 budget. The 198 fingers of 750 um fill
0.117 mm2, and the n-tap columns and the cascode row take about
0.010 mm2 each. The source straps differ between channels by at most
0.08 Ohm (Min, bus fed at its centre), about 2e-4% of share at 1 uA
(metal 1 and 2 at 0.125 Ohm per square, via 4.5 Ohm).

The whole-circuit configuration simulates the core from Magic's
netlist with each device's fingers merged into one instance with nf
fingers and summed junction areas (``make merged``, layout/merge.tcl),
18 instances in place of 379, which signoff matches to the schematic.
This runs about 2.5 times as fast, and it carries the simulator's gmin
once per device, not once per finger, which moved share_typ from
2.52% to 2.86% on the 39 patterns of the share bench at that time
(failures, entry 23). The drawn core's own
configuration simulates Magic's netlist as it is.

6. Crossings of the ranges
==========================

Each block's shortest testbench was run once, outside CI, at the
crossings that the specification's ranges allow, with the blocks as
schematics (scratch configuration of seven corners, ``signoff sim``).
The table below gives the figures that bound each block.

===============  =======  =======  =======  =======  =======  ==========
Crossing         itot     rail     buffer   mirror   mirror   XO spread
                 error    margin   margin   0.33 nA  loop
===============  =======  =======  =======  =======  =======  ==========
ss, 0 C, 1.62 V  0.08%    80 deg   77 deg   0.38%    64 deg   1.3 mV
ff, 70 C, 1.62 V 0.05%    74 deg   68 deg   0.58%    60 deg   9.6 mV
ss, 70 C, 1.62 V 0.05%    79 deg   77 deg   0.47%    64 deg   10.1 mV
tt, 0 C          0.08%    78 deg   72 deg   0.50%    61 deg   1.2 mV
tt, 70 C         0.05%    76 deg   72 deg   0.59%    61 deg   9.6 mV
ff, res high     0.05%    79 deg   75 deg   0.73%    62 deg   9.4 mV
ss, res low      0.08%    75 deg   69 deg   0.38%    60 deg   1.3 mV
===============  =======  =======  =======  =======  =======  ==========

The conveyor testbench (ideal rail and bias, passive output cascodes)
kept D at 0.31 V or more and covered the gate line from 0.245 V (1 uA,
ss, res low) to 1.133 V (1 nA, ff, res high) at every crossing. The
bias generator's PB outputs read 6 to 9% high at the top of their
range at every crossing, which only moves the OTA and driver currents.

One case fails. At 70 C the output regulators hold their four drains
within 9.4 to 10.1 mV of each other, against the 5 mV that the drain
budget allows, because below a few nA the regulator pair runs at a few
pA where gbmin and junction leakage count. It is kept as the row
drain_levels of the project's configuration, judged on the whole
circuit by the share bench.

7. Dynamics and power
=====================

The figures below come from the sign-off run (``signoff run
signoff/chunorm.toml``), with the core (fingers merged) and the Itot
source extracted and the other blocks as schematics.

================================  ===========  ===========  ===========
Figure                            tt           ss_cold      ff_hot
================================  ===========  ===========  ===========
Settling, 25 to 250 nA            17.9 us      15.8 us      21.5 us
Falling outputs alone             17.9 us      15.8 us      21.5 us
Step back, 250 to 25 nA           54.5 us      48.1 us      66.2 us
Start-up                          3.86 ms      2.73 ms      4.72 ms
Gate-line crossover at 1 uA       0.73 Mrad/s  0.71 Mrad/s  0.64 Mrad/s
Recovery in the steps bench       7.51 ms      7.63 ms      9.42 ms
================================  ===========  ===========  ===========

The falling outputs set the settling time at every corner. Their
drains are held relative to VC, and VC itself moves in the step, so
each falling output still moves about 7 pF of drain node through its
own current. The gate-line loop adds its overshoot on the stepped
output. Settling is the one binding row that stays missed (failures,
entries 16, 18 and 20).

The power bench feeds each block group from its own supply port of
``chunorm_open``. The table below gives the power at tt with every
input at 1 uA.

===========================  ========
Block                        Power
===========================  ========
Bias, Itot and rail          15.9 uW
Four conveyors               31.1 uW
Four mirrors, regulators     0.4 uW
RSSI buffer                  5.0 uW
Total                        52.4 uW
===========================  ========

The mismatch run (``make mc SEED=7``, 30 samples, extracted core with
its fingers merged) gives a share sigma of 1.17 to 1.50% over the four
outputs.

8. Behavioural model
====================

The Verilog-A model (model/chunorm.va, compiled by ``make model`` with
OpenVAF) holds each input at VREF through 1 kOhm. Its statics are the
pair law and the RSSI law.

.. code-block:: text

   Iout_i = Itot (1 + delta_i) g(I_i) / sum_j (1 + delta_j) g(I_j)
   g(I)   = (I + Ioff) ^ alpha,   alpha = alpha0 + alpha1 ln(sum I / Itot)
   RSSI   = VR0 - n UT ln(sum I / Itot)

The exponent alpha is the ratio of the slope factors of the input and
output devices of a pair. Their sources sit at VR and VC, so their
gate drives differ by VR - VC, which follows ln(sum I), and the slope
factor of a device falls as it leaves weak inversion. alpha then moves
with the input sum, and this term carries the pattern-dependent error
that constant offsets cannot follow.

Three lags carry the dynamics, each written as its equation with ddt
only. Every internal node holds a current over Itot.

.. code-block:: text

   qgate  d ln(I_track,i) / dt = I_i - I_track,i          gate line i
   tauvc  d ln(D / W) / dt     = 1 - D                     VC, D = drawn / Itot
   qdrain d ln(Iout_i) / dt    = Itot D w_i / W - Iout_i   drain node i

The gate-line loop integrates its own current error, so its lag is
qgate / I_i and grows as a channel falls. VC is charged by Itot and
drained by the output devices, and the shares and RSSI follow it while
it moves. Each output device charges its own drain node, whose lag is
qdrain / Iout_i.

The model bench (``signoff/chunorm.toml``, bench ``model``, a command
bench running benches/model.tcl) simulates the whole signal path at
the corner it is run for, with the core and the Itot source extracted.
Its operating points and AC runs give the parameters:

====================================  ==========================================
Operating point (nA)                  Parameters
====================================  ==========================================
100, 100, 100, 100                    Itot (sum of outputs), delta_i
eight spreads from 1.5 nA to 1 uA     Ioff, alpha0, alpha1 (least squares)
all ten                               n, VR0 (RSSI against ln(sum I))
25, 25, 25, 250 and 25, 25, 25, 25    qgate (IN4 to G4, -3 dB lag times
                                      current), tauvc (group delay of VC
                                      under a small current into it),
                                      qdrain (OUT1 and OUT4 against VC)
====================================  ==========================================

The compiled model then runs the 41 patterns of the share bench, and
the transistors run them too. model.gap_pct is the worst difference in
share error between the two, in points. The first cut took alpha from
two spreads only and missed the row (failures, entry 22).

The figures below come from the model bench of the sign-off run
(``signoff run signoff/chunorm.toml``) at tt, with the core (fingers
merged) and the Itot source extracted and the other blocks as
schematics. doc/datasheet.rst gives the other corners from the long
sweep's records.

==========================  ==============
Figure                      tt
==========================  ==============
Itot                        1001.1 nA
delta_1 to delta_4          0.00%
Ioff                        0 pA
alpha0                      1.00023
alpha1                      0.00274
n                           1.472
VR0                         1.1677 V
tau                         0.82 us
Transistor share error      2.96%
Model share error           3.04%
Gap (model_agreement)       0.81 points
==========================  ==============

With one unit of Mout2 strapped out (the planted fault of
signoff/core.toml), the same bench read delta_2 = -6.38% and the
other offsets +2.13%, a transistor share error of 11.7%, and a gap of
0.89 points (``signoff sim`` of the patched copy, Magic's netlist).

The offsets read zero because the drawn core is common centroid and the
corners carry no mismatch. The tau of 0.82 us is the small-signal lag
at the settled point. Large steps take longer, because the gate-line
loop slews and the falling outputs discharge their drain nodes, so the
model does not reproduce the settling row.

The RSSI slope measured on the transistors at tt (rssi bench at 0, 27
and 70 C, sign-off run, extracted core and schematic blocks) is -79.4,
-87.1 and -99.3 mV per decade. It is proportional
to absolute temperature within 0.3%, which gives a drift of
-0.29 mV per decade per kelvin at an n of 1.46.
