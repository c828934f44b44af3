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

Each mirror cell also holds a drain neutralizer, a start-up path and a
power-up assist.
The neutralizer keeps the charge of the output device's drain node XO
out of the output when VC moves. The capacitance from XO to the gate
line is about 5 pF (the output device's overlap and the drawn wiring).
A small amplifier (nfet pair 2/1 with its input on XO, pfet load 2/2,
tail 7.2/8 from VBN at about 480 nA) drives node N to
XO + (CA / C2) (XO - G), with CA 1 pF and C2 0.5 pF, and a 1.9 pF MIM
capacitor CN from N to XO then supplies 3.8 of those 5 pF. XO still
tracks VC, so the output device's drain junction in the VC well stays
bootstrapped. Back-to-back pfet diodes set the amplifier's DC level
through far more than a gigaohm, so no DC current reaches XO, and a
power-up reset sets it after a supply ramp (section 9). The four
neutralizers draw about 3.5 uW at tt.

The start-up path gives the output regulator a tail only while its
channel carries no current, which removes the state in which a channel
whose output cascode is off has no regulator tail and stays off. About
45 pA from four long pfets in series pull a node DEAD up. A detector,
half of the mirror's M1 on the mirror input, holds DEAD near VSS from
0.33 nA up. While DEAD is high, an nfet sinks from the regulator's tail
behind its 10 nA clamp, so the kick is capped. The share bench reads
the path's current at every pattern through zero-volt sources in the
top netlist (row start_path), and the bench ``startup_zero`` starts the
whole circuit once with every output cascode held off and once with
the two smallest channels held off (row startup_zero).

A power-up assist brings the output drain of a channel at a few
hundred picoamperes into place after a supply ramp. The regulator's
capacitor CR holds RO - G, which settles at 0.37 to 0.49 V over the
corners and within about 20 mV of that for every channel current, but
starts each power-up at 0 V. With a tail of a seventh of a 0.33 nA
output the regulator moves it by a few tens of millivolts per
millisecond, and its loop crosses near 70 Hz there, so any drain error
left after the ramp costs milliseconds. The assist has two parts:

- An OTA (pair MIR and MIA at a density ratio of 68, near the
  regulator pair's 64, with a tail of about six times the channel
  current clamped near 10 nA) holds XO at the regulator's level with a
  transconductance of about twice the cascode's. It runs while node
  EW is high, until PUB passes an nfet threshold, 0.9, 1.6 and 2.4 ms
  after the ramp at ff_hot, tt and ss_cold. Off, its switches leave on
  XO only a small junction in a well on VC.
- A second tail device, enabled by the reset signal PUN, triples the
  regulator's tail until the drain neutralizer's reset lets go.

While the OTA runs, its proportional current damps the loop, so the
tripled tail is stable and the drain arrives within a few millivolts
before the OTA turns off. The assist draws nothing once PUB is up, so
every bench that starts from an operating point sees the cell as
before. At the crossings the start-up bench reads 3.88 ms at ff, 70 C,
1.62 V, 2.97 ms at ss, 70 C, 1.62 V, and 4.13 and 3.02 ms at tt, 0 and
70 C (``signoff sim``). The other levels and times in this subsection
come from plain decks made from the start-up bench's run folders
(``signoff sim``), and the crossover from ``loop_regulator`` at tt,
all with the core extracted and the other blocks as schematics.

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
Settling, 25 to 250 nA            22.2 us      21.8 us      18.2 us
Falling outputs alone             22.2 us      21.8 us      16.8 us
Stepped output alone              15.9 us      14.9 us      18.2 us
Step back, 250 to 25 nA           54.0 us      47.8 us      65.7 us
Isolating bench (settling_core)   7.0 us       5.9 us       8.7 us
Settling after a ramp and history 22.3 us      21.8 us      18.2 us
Start-up                          3.98 ms      3.78 ms      3.09 ms
Start-up from zero current        2.43 ms      2.53 ms      2.28 ms
Gate-line crossover at 1 uA       0.73 Mrad/s  0.71 Mrad/s  0.64 Mrad/s
Recovery, steps bench             2.50 ms      2.28 ms      3.07 ms
================================  ===========  ===========  ===========

Settling is the one binding row that stays missed, and the project's
row settling_history with it. Section 9 gives their mechanisms, and
failures entries 16, 18, 20, 25 and 27 the attempts. The start-up
bench ramps the supply from 0 V to VDD in 10 us with the detector
sinks and VREF present from the start, once for each of the input
patterns (1, 10, 100, 1000), (1, 1000, 1000, 1000) and (1000, 1, 1, 1)
nA, and its row takes the slowest. The power-up assist (section 4)
brings the slowest pattern to 3.98, 3.78 and 3.09 ms at tt, ss_cold
and ff_hot, and the 0.33 nA output of the second pattern to 3.98, 3.65
and 2.92 ms (failures, entry 29). A 1 us ramp whose detector currents
rise with the supply is not covered, because gate line 1 then creeps
for milliseconds at 1 nA. Recovery is the slowest of the steps
bench's five steps, and a step that takes one output from near 1 uA to
0.33 nA recovers more slowly. The recovery in the steps bench fell from
7.21, 7.13 and 5.38 ms with its gain of 2. The gate-line crossover was
not measured again, since the conveyor did not change.

The power bench feeds each block group from its own supply port of
``chunorm_open``. The table below gives the power at tt with every
input at 1 uA.

===========================  ========
Block                        Power
===========================  ========
Bias, Itot and rail          15.9 uW
Four conveyors               31.1 uW
Four mirror cells            3.9 uW
RSSI buffer                  5.0 uW
Total                        55.9 uW
===========================  ========

The four mirror cells hold the mirrors, their output regulators, the
drain neutralizers (3.5 uW), the start-up paths and the power-up
assists, which draw nothing once PUB is up. The mismatch run (sign-off
run, 30 samples, seed fixed, extracted core with its fingers merged)
gives a share sigma of 1.21 to 1.35% over the four outputs. Every device
that the mirror cell gains takes draws of its own, which moves these
figures by a few hundredths of a point.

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
schematics. The bench runs at tt only, where its rows are.

==========================  ==============
Figure                      tt
==========================  ==============
Itot                        1001.1 nA
delta_1 to delta_4          0.00%
Ioff                        0 pA
alpha0                      1.00023
alpha1                      0.00273
n                           1.472
VR0                         1.1677 V
qgate                       0.527 pC
tauvc                       3.12 us
qdrain                      0.107 pC
Transistor share error      2.96%
Model share error           3.03%
Gap (model_agreement)       0.81 points
Settling up, transistors    22.3 us
Settling up, model          17.2 us
Settling down, transistors  54.7 us
Settling down, model        54.8 us
Settle gap                  22.7%
==========================  ==============

With one unit of Mout2 strapped out (the planted fault of
signoff/core.toml), the same bench read delta_2 = -6.38% and the
other offsets +2.13%, a transistor share error of 11.7%, and a gap of
0.89 points (``signoff sim`` of the patched copy, Magic's netlist).

The offsets read zero because the drawn core is common centroid and the
corners carry no mismatch. The settle gap is the worst relative
difference of the 5% settling times of model and transistors over the
step up and the step back (row model_settle_gap, at most 25% at tt).
The model settles the step up sooner than the transistors. Its
gate-line lag is first order in the log of the current, while the
transistors' gate-line loop overshoots (OUT4 peaks near 940 nA against
769 nA in the settle bench at tt). Before the drain neutralizer
the same bench read a gap of 10.1% (``signoff sim``, extracted core,
schematic blocks), with qdrain at 0.23 pC.

The RSSI slope measured on the transistors at tt (rssi bench at 0, 27
and 70 C, sign-off run, extracted core and schematic blocks) is -79.4,
-87.1 and -99.3 mV per decade. It is proportional
to absolute temperature within 0.3%, which gives a drift of
-0.29 mV per decade per kelvin at an n of 1.46.

9. Settling
===========

The settling row steps IN4 from 25 to 250 nA with the other inputs at
25 nA. VC falls by n UT ln 3.25, about 44 mV, the three falling outputs
go from 250 to 77 nA and the stepped output from 250 to 769 nA. Three
mechanisms set the time: VC's own time constant, the charge of each
output device's drain node XO, and the gate-line loop.

The isolating bench ``settle_core`` separates them. At the step, gate
line 4 is handed from its conveyor to an ideal source at the level of
its settled operating point, found in the same deck, through two
switches of the testbench. What is left is the core, VC, the drain
nodes and the mirrors. Zero-volt sources between the core and the
mirrors give the core's own output currents. The table below gives the
bench before and after the output-drain neutralizer (section 4), from
``signoff sim signoff/chunorm.toml settle_core`` with the core
extracted and the other blocks as schematics.

=============================  =================  =================
Figure (tt, ss_cold, ff_hot)   Before             After
=============================  =================  =================
Falling outputs                13.7, 12.9, 15.0   6.7, 5.7, 8.4
Stepped output                 6.9, 6.2, 8.1      5.8, 5.1, 7.1
Core current, falling          13.2, 12.4, 14.5   6.1, 5.1, 7.7
Core current, stepped          6.8, 6.2, 8.0      5.8, 5.0, 7.0
Quiet gate-line kick (mV)      61, 54, 71         61, 54, 71
Quiet lines within 1 mV        23.7, 31.0, 10.6   24.8, 31.1, 8.1
=============================  =================  =================

All times are in microseconds to 5%. The kick is measured at the
hand-over itself, where gate line 4 jumps to its final level within
10 ns and VC and the quiet gate lines follow it through the output
devices' gate capacitance, so it is larger than in the whole circuit.
The row settling_core holds this bench to the 10 us of the settling
row at every corner.

Before the neutralizer a falling output carried the charge of its
drain node beside the device's own current. XO tracks VC through its
regulator, so about 7 pF had to fall by 44 mV, and that charge could
only leave through the output cascode into the output. The falling
outputs then reached 5% only at about 4.1 tau_VC, and the rest of
XO's charge decayed at C n UT / I, about 3.6 us at 77 nA. Holding XO
still instead would unbootstrap the output devices' drain junctions,
which sit in the VC well, and doubles tau_VC. The neutralizer keeps
XO tracking VC and supplies the charge from its own capacitor, so the
falling outputs now settle within 0.9 us of the stepped one.

The capacitance on VC was read at the settled point of the step (block
bench ``benches/blocks/vc_cap.sp`` at tt for the devices, with the
schematic core, and the extracted core's wiring capacitors). The table
below gives it by part.

===============================================  ===========  ==========
Part                                             Capacitance  Loads VC
===============================================  ===========  ==========
Output devices, gate to source and well (four)   69.9 pF      yes
VC well to substrate (extracted)                 6.8 pF       yes
Gate-line wiring over the VC well (extracted)    2.6 pF       yes
Buffer input, bias follower, Itot drain          below 0.2 pF yes
XO wiring to VC (extracted, four)                6.9 pF       no, XO tracks VC
Output drain junctions (card, zero bias, four)   14.5 pF      no, XO tracks VC
===============================================  ===========  ==========

The output devices' gate capacitance is cgg less the overlap to the
drain (Cgdo W, 1.1 pF a device) from the simulator at 77 and 769 nA.
The VC well is the one that holds the output devices, and the
gate-line wiring is the poly and local interconnect of each finger's
gate beside its source stripes, so neither can be cut by the layout
script without changing the device. The part that is not the output
devices' own is 9.5 pF, 12% of the total. The step decays with an
effective time constant of 2.2 us at tt, shorter than the 3.1 us that
the full 79 pF gives against Itot / (n UT), because the quiet gate
lines follow VC part of the way through their followers, and the
model bench's small-signal VC lag reads 3.1 us at tt.

The stepped output on the isolating bench, 5.8, 5.1 and 7.1 us, is the
floor that the device size sets. On the whole circuit the gate-line
loop adds its own lag. The settle bench (sign-off run) reads:

=============================  =================  =================
Figure (tt, ss_cold, ff_hot)   Before             After
=============================  =================  =================
Every output                   17.9, 15.8, 21.5   22.3, 21.7, 18.1
Falling outputs                17.9, 15.8, 21.5   22.3, 21.7, 16.6
Stepped output                 16.2, 15.2, 18.4   15.8, 14.8, 18.1
Step back, 250 to 25 nA        54.4, 48.1, 66.2   54.0, 47.8, 65.7
=============================  =================  =================

The ff, 70 C, 1.62 V crossing, which has the ff_hot time constants
with the least headroom, was run once on both benches (``signoff sim``
at ff_hot with the supply at 1.62 V). The table below gives it.

=========================  =================  =================
Figure                     Before             After
=========================  =================  =================
settle_core, falling       15.3 us            8.5 us
settle_core, stepped       8.2 us             7.1 us
settle, every output       21.8 us            18.4 us
settle, falling            21.8 us            16.9 us
settle, stepped            18.8 us            18.4 us
settle, step back          67.6 us            67.2 us
=========================  =================  =================

The crossing behaves as ff_hot does, within 0.3 us, so the headroom
at 1.62 V does not enter the settling.

On the whole circuit gate line 4 settles through its own loop, whose
crossover is about 0.25 Mrad/s at 250 nA and which overshoots. VC
follows the stepped channel's current, and every falling output
follows VC, so the falling outputs, at 77 nA, see the same error as a
larger fraction of their level than the stepped output does. The
gate-line loop therefore costs 15.6, 16.0 and 9.7 us on the falling
outputs and 10.0, 9.7 and 11.0 us on the stepped output at tt,
ss_cold and ff_hot, against the 2.6, 3.3 and 1.4 us that the settling
row leaves it. The neutralizer made the whole-circuit figure 4.4 and
5.9 us longer at tt and ss_cold and 3.4 us shorter at ff_hot. The
isolating bench shows the drains themselves settling faster at every
corner, so the longer figures come from how the falling outputs meet
the loop's overshoot, which was not analysed further.

Settling after a supply ramp and an input history
-------------------------------------------------

The settle bench starts from an operating point, where the drain
neutralizer's DC level is exact. The bench ``settle_history`` starts
from the supply instead. It ramps VDD from 0 V in 10 us with inputs of
(1 uA, 1 nA, 1 nA, 1 nA), moves every input to 25 nA at 5 ms and steps
IN4 to 250 nA at 6 ms, with breakpoints at most 40 ns apart from just
before that step. It prints each output's settling after the last step
and each neutralizer's output margin to VDD and to its tail node NT
just before it (row neutralizer_range, at least 0.1 V, which keeps
both devices of the output stage saturated). It also prints when the
last margin stood below 0.1 V between the ramp and the first input
change (row neutralizer_start, at most 5 ms). Its settling is row
settling_history, held to the 10 us of the settling row.

The neutralizer's DC state is the charge on its summing node SUM, and
the back-to-back diodes move it with a time constant far above the
settling time. Three parts now define it:

- A power-up reset. A pfet switch MSW ties SUM to N while node PUB,
  charged by about 90 pA from two long pfets on the start-up bias into
  0.4 pF, is below about half the supply. The amplifier is then a
  follower and N sits on XO. Two long inverters between PUB and the
  switch's gate turn it off at once (3.5 ms after the ramp at tt, in
  the block testbench), once the 1 nA channels' drains have settled,
  so the DC level is the settled one. Without them the slowly rising
  gate left the switch clamping N at PUB plus a threshold until about
  8 ms. The inverters draw at most 0.5 uA, and only while PUB crosses
  (block testbench below, schematic mirror cell).
- The gain CA / C2 is 2 in place of 4, with CN 1.9 pF, so that N moves
  2 n UT ln 10 per decade of its channel's current (0.17, 0.15 and
  0.19 V at tt, ss_cold and ff_hot). At the settle step's operating
  point N has 0.63 V above XO before its stage leaves saturation and
  0.51 to 0.54 V below it, about three decades either way at ff_hot and
  more at the other corners. Where a channel moves further, from 1 uA
  to 0.33 nA, N clips while the channel sits below a few nA. The
  neutralizer then supplies no charge for the rest of that change, no
  DC current flows, and SUM keeps its charge, so N comes back in range
  as the channel comes back.
- The diodes bring N back to XO slowly. In the sign-off simulator the
  time constant is 250, 283 and 131 ms at tt, ss_cold and ff_hot, set
  mostly by ngspice's gmin of 1 pS across each junction. With gmin at
  1e-15 S it is 48 s, 257 s and 0.4 s, so on silicon the range is
  centred again on the present currents only after seconds to minutes
  at room temperature. Over a 10 us step the diodes take 0.004,
  0.0035 and 0.008% of the charge on CN with the simulator's gmin, and
  less without it.

The diodes and the switch share one n-well on N, which the amplifier
drives, so SUM carries no junction to the substrate. The kit has no
n-well-to-substrate diode, so the schematic carries its p-substrate to
deep n-well junction (16 um2) on N in its place. It leaks 2.9 pA at
70 C and 1.25 V (10 fA at 27 C, a plain deck of the junction alone
behind the ff_hot and tt corner headers), which the amplifier
supplies. With
the wells on SUM the same junctions moved N 0.48 V above SUM at the
ff_hot operating point (failures, entry 28).

The time constants and the leak are from the block testbench
``benches/blocks/neutralizer.sp`` on the schematic mirror cell, which
hands XO, VC and the gate
line to ideal sources, steps the gate line by n UT ln 10 and holds it
for 2 s. It also ramps the supply with the gate line settling 1 ms
later, and N is on XO at 5 ms at every corner. The same bench was run
once at the crossings (ss at 0 and 70 C, ff at 70 C, all at 1.62 V,
and tt at 0 and 70 C): N is on XO at 5 ms with at least 0.56 V below
it and 0.73 V above it, the step moves N by 0.164 to 0.167 V, and the
leak over 10 us is at most 0.008%.

The table below gives ``settle_history`` before the change (``signoff
sim`` on the cells of the previous revision, its tt and ss_cold decks
run again in their folders with the breakpoints 20 ns apart) and after
it (sign-off run of this revision), both with the core extracted and
the other blocks as schematics.

==================================  =================  =================
Figure (tt, ss_cold, ff_hot)        Before             After
==================================  =================  =================
Every output                        19.3, 17.2, 23.9   22.2, 21.7, 18.2
Falling outputs                     19.3, 17.2, 23.9   22.2, 21.7, 16.7
Stepped output                      16.2, 15.2, 18.5   15.8, 14.8, 18.2
Neutralizer margin (V)              0.000, 0.000,      0.30, 0.34, 0.23
                                    0.018
In range after the ramp (ms)        5.0, 5.0, 1.6      0.010, 0.011,
                                                       0.009
==================================  =================  =================

Times are in microseconds to 5%. Before the change every N sat at its
rail at tt and ss_cold, and the step settled as it did before the
neutralizer. With N in range the bench reads the settle bench's
figures within 0.05 us at every corner (22.2, 21.7 and 18.1 us in the
same run), so the settling row after a ramp and a decade's change is
the settling row itself, and the gate-line loop is what remains. The
isolating bench reads 6.9, 5.8 and 8.5 us with this revision's
neutralizer, within 0.2 us of the 6.7, 5.7 and 8.4 us above, and its
falling outputs undershoot by 2.8, 3.5 and 2.6% against 3.2, 4.1 and
2.8% on the previous cells (``signoff sim``).
