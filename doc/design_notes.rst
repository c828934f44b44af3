.. ------------------------------------------------------------------
.. design_notes.rst  sizing notes for the Chunorm schematic
.. ------------------------------------------------------------------

==========================
Chunorm design notes
==========================

1. Translinear device
=====================

The translinear pairs are pfet_01v8_hvt devices of L = 0.5 um, with
Min at W/L = 30 000 (W = 15 mm) and Mout at 1.2 times that (W = 18 mm).
Each sits in its own n-well potential with source and well tied, Min at
VR and Mout at VC.

The choice was made from the weak-inversion sweep in ``benches/gmid.sp``
(``make gmid``, plain ngspice with the kit's combined library,
schematic devices at VSD = 0.15 V). The table below gives gm n UT / ID
for the candidates at each current per square. At W/L = 30 000 an
input of 1 nA is 3.3e-14 A per square and 1 uA is 3.3e-11 A per square.

======================  ========  =======  =======  =======  =======  =======
Device (corner)          n UT (V)  1e-14    1e-13    1e-12    1e-11    1e-10
======================  ========  =======  =======  =======  =======  =======
pfet_01v8 L 0.5 (tt)     0.0331    0.979    1.000    0.993    0.963    0.883
pfet_01v8 L 1 (tt)       0.0327    0.970    0.991    0.984    0.957    0.880
pfet_01v8_hvt L 0.5 (tt) 0.0372    0.963    0.987    0.986    0.976    0.947
pfet_01v8_hvt L 1 (tt)   0.0320    0.966    0.987    0.983    0.962    0.901
pfet_01v8_lvt L 0.5 (tt) 0.0363    0.971    0.994    0.993    0.981    0.947
pfet_01v8_hvt L 0.5 (ss) 0.0339    0.963    0.986    0.984    0.972    0.934
======================  ========  =======  =======  =======  =======  =======

The card's ratio never stays flat over three decades. It peaks near
1e-13 A per square and falls on both sides, on the low side because of
drain leakage and on the high side because of moderate inversion. The
criterion gm n UT / ID >= 0.98 at 1 uA on ss at 0 C is therefore not
met by any practical size, since it needs W/L of about 300 000, where an
input of 1 nA sits below the leakage floor. The size was instead chosen
for the smallest loop error over the worst input patterns, which is a
property of the ratio's curvature between the channels' currents. The
hvt device at L = 0.5 um bends least over 3.3e-14 to 3.3e-11 A per
square. The core testbench ``benches/blocks/core.sp`` (ideal rails,
ideal gate loops, schematic core) gives a worst share error of 2.0% at
tt, 3.4% at ss_cold, 4.9% at ff_hot and 1.3% at ff, 1.62 V, 70 C with
these sizes and Vsh = 0.45 V.

The gate area of the eight translinear devices is 0.066 mm2 (Min
7500 um2 and Mout 9000 um2 in each channel). That is about five times
the 0.014 mm2 first estimated, and it makes each gate line 30 to 42 pF (measured
at 100 kHz, tt to ff_hot), which sets the conveyor's driver.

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
