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

2. Cascodes and Vsh
===================

Every Min and Mout has a pfet_01v8_lvt cascode (W = 1 mm, L = 0.35 um)
in its own well, with its gate Vsh below VR (CI) or VC (CO). The lvt
cascode needs only about 0.07 V of VSG at 1 uA on tt and a negative VSG
at 1 nA, so Vsh is small. Vsh comes from two matched nfet_01v8_lvt
followers in the bias generator, about 0.45 V at tt. With the earlier
0.58 V the input cascode left saturation at 1 nA, and the whole circuit
read 4.0% share error at tt (share bench, schematic). At 0.45 V it reads
2.74%, and 2.67% once the driver's load-side device drained straight to
VDD (``signoff run``, schematic).

3. Conveyor
===========

The conveyor holds IN at VREF with a 2 nA OTA (hvt PMOS pair, 3.6 pF of
MIM on Mc's gate) driving an nfet_01v8_lvt cascode Mc of W/L = 20. The
gate line is driven by a degenerated nfet_01v8_lvt pair whose inputs are
lifted from D and VD0 by matched lvt PMOS level shifters. The pair's
output side has a 1.3 MOhm load to VDD and the other side drains
straight to VDD, so that the balance level of G sits one follower
VGS and about 0.65 V below VDD, which tracks VR. An nfet_01v8_lvt
follower of 4 uA drives the gate line. The gain from D to G is about
2.5 and D integrates on a 70 pF pfet accumulation capacitor (well on
VSS), which puts the D loop crossover near 1 Mrad/s at 1 uA.

With this driver D stays between 0.38 V and 0.58 V over 1 nA to 1 uA at
tt, ss_cold, ff_hot and ff at 1.62 V and 70 C, and G reaches 0.246 V
for 1 uA on ss_cold (``benches/blocks/conveyor.sp``, schematic, ideal
bias and Vsh of 0.45 V). The worst share error there is 2.2% at tt,
3.6% at ss_cold, 4.7% at ff_hot and 4.1% at ff, 1.62 V, 70 C.

4. Output mirror
================

The output mirror is a low-voltage cascode of nfet_01v8 (14/6 main
devices, 40/1 cascodes) with a diode on VBN in each cell. Its input
stays below 0.61 V at 1 uA on ss_cold. The copy error is below 0.3% from
3.3 nA to 1 uA at tt, but 1.3% at 0.33 nA on tt and 3.2% on ff_hot
(``benches/blocks/mirror.sp``, schematic). The card's weak-inversion
current moves by 3% between VDS of 0.17 V and 0.4 V even at L = 12 um,
and the input cascode leaves saturation below a few nA.
