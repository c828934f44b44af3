.. ------------------------------------------------------------------
.. failures.rst  design failures met and how each was mended
.. ------------------------------------------------------------------

=========================
Chunorm design failures
=========================

Each entry gives what failed, its cause and its fix. Figures are from
the schematic, in the run named.

1. Translinear sizing from first-order EKV
==========================================

The first sizing, pfet_01v8 at W/L near 12 000, gave a worst share error of 15
to 17% at tt in an ideal-loop estimate from the ``make gmid`` sweep. The
kit's card does not follow the EKV curve, and its gm n UT / ID falls
from 0.99 to 0.88 over the three decades that the channels span. The
devices became pfet_01v8_hvt at L = 0.5 um and W/L = 30 000, with Mout
1.2 times Min (design notes, section 1).

2. Core cascodes starved
========================

In the first core testbench the regular pfet_01v8 cascodes, with Vsh at
0.55 V, could not pass 1 uA, and VC rose to 4.8 V in the ideal bench.
Their VSG at 1 uA is about 0.7 V. The cascodes became pfet_01v8_lvt at
L = 0.35 um.

3. Input cascode in triode at 1 nA
==================================

The whole circuit read 4.0% share error at tt (share bench). With Vsh
at 0.58 V the lvt input cascode sits so low that it leaves saturation
at 1 nA for any D above about 0.33 V, and the share then depends on D.
The Vsh followers became nfet_01v8_lvt, which brings Vsh to about
0.45 V and the share error to 2.74%. The input cascode still leaves
saturation at 1 nA by a smaller margin (row d_window, entry 11).

4. Gate driver could not reach the gate line's range
====================================================

Four cuts of the conveyor failed in ``benches/blocks/conveyor.sp``:

- Loads returned to VR held G at or below VR minus one follower VGS,
  while a 1 nA input at tt needs G at VR - 0.42 V. The loads now return
  to VDD.
- An undegenerated pair swings G by only about 0.14 V. The pair is now
  degenerated, and its loads are 1.3 MOhm.
- The lvt NMOS pair's tails collapsed at ss_cold, because its inputs
  (D and VD0, near 0.45 V) sit below one VGS plus a tail's knee. Matched
  lvt PMOS level shifters now lift both inputs.
- The kit's cap_var_lvt varactor as CD broke the operating point
  (cosh out of range during the Newton iterations). CD is now a
  pfet_01v8 in accumulation.

5. Zero-current state in the bias generator
===========================================

The startup bench found every output near 84 pA and IREF at -7 V. The
cascode gate VBP was made from a branch that was itself cascoded by
VBP, so with VBP high at power-up nothing conducted. That branch now has
no cascode.

6. Ringing and tolerance noise on sub-nA outputs
=================================================

Transient output currents below 1 nA jumped by up to 2 nA between time
points. The default tolerances and the trapezoidal rule were too loose
for sub-nA branches beside 1 uA ones. The configuration now sets
reltol 1e-4, abstol 1e-15, chgtol 1e-17 and gear integration.

7. Rail and IN loop phase margins
=================================

In the whole circuit the rail follower had 44.96 degrees at 4 nA total
(loop_rail, tt), because VR carries more capacitance than the 20 pF of
its block bench. Its Miller capacitor went from 3 to 4.5 pF (48 to 58
degrees over the corners). The conveyor's IN loop had 45.2 degrees at
1 nA on ss_cold. The OTA's capacitor went from 1.8 to 3.6 pF (58
degrees or more).

8. Slow recovery of falling outputs
===================================

After a channel's output falls to a small current, its output device's
drain node (about 7 pF of junction and overlap) discharges through the
output cascode's own weak-inversion current. The excess current decays
as n UT C / t, so a 0.33 nA output is still 5% high about 15 ms after
the step, and a 2 ms dwell read 45% error at tt. The steps
bench now dwells until the tail has died out (40 ms for the 0.33 nA
phase) and prints the recovery. The same tail makes the settling row
read 26 to 36 us against 10 us and the startup row 5.7 ms at ff_hot.
Not fixed: a regulated output cascode that holds the drain node still is
the candidate.

9. Output mirror at sub-nA currents
===================================

The mirror copies 0.33 nA 1.3% high at tt and 3.2% high at ff_hot.
The input cascode leaves saturation at low current, and the card's
drain-voltage sensitivity in weak inversion is about 3% between 0.17 V
and 0.4 V even at L = 12 um, so the two main devices no longer see the
same VDS. Not fixed.

10. Leakage at 70 C
===================

share_corners reads 8.34% at ff_hot. The 18 mm output device's drain
junction adds about 5% to a 0.33 nA output at 70 C, and the mirror adds
3%. The 300 pA stretch case at 70 C reads 26 to 28% at every corner. Not
fixed.

11. Driver short of the gate line's top on warm ss
==================================================

With ss devices at 1.62 V and 70 C, a 1 nA channel read 588% high. The
load-side device of the driver's pair fell into triode, because its
1.3 MOhm load dropped about 0.8 V on high-corner resistance, and G
stopped 80 mV below the level that a 1 nA input needs. That load fed no
node, so the device now drains straight to VDD. The same case reads
8.74% now (row share_ss_warm), and what remains is the input cascode
leaving saturation at 1 nA (row d_window).

12. Bias block first cuts
=========================

The bias block's testbenches (``benches/blocks/rail.sp``, ``itot.sp``
and ``biasgen.sp``, schematic) met these on the way:

- A plain flipped follower at ff, 1.62 V, 70 C and 4 nA left 64 mV
  across M1, and VDD - VR drifted to 0.76 V. M1's drain is M2's gate,
  so VSD(M1) is VSG(M2) less VDD - VR. The follower is now folded
  through an NMOS common-gate stage to M2's gate.
- A single PMOS diode set VDD - VR with 0.3 V of spread over the
  corners. The level is now one long PMOS diode's VSG less one NMOS
  diode's VGS. That NMOS has its body on its source, in a deep n-well,
  because with its body on VSS the rail moved 50 mV between 1.62 V and
  1.98 V.
- The kit's models reject L above 20 um, and a 2:1 ratio drawn with
  W = 1 um came out 1:1 on a bin edge. Ratios now use identical units
  with a multiplier, and every W and L stays off the bin edges.
- The PB outputs read 7.6% high at the top of their range on ff_hot with
  L = 10 um. L = 18 um brings that to 6.2%.

13. Buffer first cuts
=====================

In ``benches/blocks/buffer_loop.sp`` (schematic, tt) the first buffer
had 37 dB of loop gain and a 313 kHz unity-gain frequency at an input
0.3 V below VDD. Its pfet_01v8 mirror load needed 0.97 V, which left
the input pair 20 mV of VDS. The load and the second stage became
pfet_01v8_lvt. The next cut drew 3.0 to 3.5 uA with a 0.69 to 0.77 MHz
unity-gain frequency, so the output sink went from 24 to 21 units and
the Miller capacitor from 1.5 to 1.2 pF.

14. Translinear devices at L = 0.35 um
======================================

In the core testbench (``benches/blocks/core.sp``, schematic, passive
cascodes) the hvt devices at L = 0.35 um and W/L = 30 000 read 3.9% at
tt, 5.9% at ss_cold and 3.5% at ff_hot, against 2.5%, 4.0% and 1.5% at
L = 0.5 um. The shorter device bends more at the 1 uA end (``make
gmid``). A wider L = 0.35 um device at W/L 43 000 read 3.0% and 4.7%.
The devices stay at L = 0.5 um, and each gate line carries 38 to
42 pF (design notes, section 1).

15. Translinear devices as many instances
=========================================

With Min and Mout as 100 and 120 instances of W = 100 um, the share
bench read 15.5% at tt, with the 0.33 nA outputs high. Every BSIM4
instance carries the card's gbmin of 1e-12 S across its drain junction,
about 0.5 pA per instance at the VSD of a passive cascode. The devices
became 10 and 12 units of two 750 um fingers. The extracted core has
one instance per finger (20 and 24), so the drawn core reads 0.14
points above its schematic at tt (entry 19).

16. Gate-line loop with a smaller integrator
============================================

``loop_conveyor`` (tt, schematic) went unstable once CD was cut for a
faster gate-line loop. With CD at 8.5 pF and a 47 kOhm zero the D loop
had -1, -6 and -32 degrees at 1, 10 and 100 nA, because the input
drain regulator crossed at the same frequency as the D loop and Min's
drain pole. The regulator got 5 pF on its output and a tail of 0.1
times the channel current, which gives it about 90 degrees. The D loop
was then limited by its three poles (the integrator, Min's drain node
of about 8 pF, and the driver's output):

- CD 17 pF with a 24 kOhm zero: 39, 36 and 16 degrees at 1, 10 and
  100 nA.
- CD 30 pF with a 14 to 45 kOhm zero: 59 degrees at 1 nA, 5 to 31
  degrees at 1 uA. A 4 uA follower did not help.
- CD 40 pF with a 10 kOhm zero: 51.5 to 57.2 degrees over the corners
  (kept).

The crossover at 250 nA is about 0.3 Mrad/s, against the 0.9 Mrad/s
that a 6 us gate-line settling needs. Min's drain node is about 8 pF at
L = 0.5 um, not the 4.6 pF budgeted, and a regulator fast enough to
lift that pole would need about the channel's own current.

17. Drawn core first cuts
=========================

``make layout`` and ``signoff extract`` met these on the way:

- Extraction of the core did not finish in 12 minutes. A solid stripe
  of contacts along every 750 um finger made about a million cuts,
  which Magic reads slowly from GDS. The cuts are now placed every
  2 um, with local interconnect and metal 1 continuous. Extraction
  takes 2.5 minutes.
- LVS of the Itot source merged its drain nodes with VDD. The cascode
  taps were strapped to their sources as in the core, but in the Itot
  source the cascodes share the VDD well. Their taps now reach VDD
  through the well only.
- Magic's full DRC found licon.2 and mcon.2 spacing faults at the Itot
  ring corners and met1.6 minimum area at the core's cascode gate pads.
  The ring cuts start 0.6 um from the corners and the pads are 0.37 um
  long.
- The drawn core takes 0.146 mm2 against a budget of 0.12 mm2. The 198
  fingers of 750 um fill 0.117 mm2, the n-tap columns that the 15 um
  latch-up rule needs between groups take about 0.010 mm2, and the
  cascode row another 0.010 mm2. Not fixed.

18. Output drain regulator first cuts
=====================================

The output regulator and the mirror met these in
``benches/blocks/mirror.sp``, ``mirror_loop.sp`` and the whole circuit
(schematic blocks):

- An lvt against regular NMOS pair moved its offset by 15 mV over
  30 pA to 125 nA of tail, because the two device types have different
  slope factors. The pair is now one device type with a density ratio.
- A reference device of W/L 0.0625 sat in moderate inversion and moved
  the level by about 50 mV with tail current. It is now W/L 2 against
  W/L 256.
- With no capacitor the regulator loop had -11 to +10 degrees (block,
  tt). The cascode gate sees only about 40 fF because the cascode's
  well rides on XO. A MIM capacitor on the regulator output fixed it.
- The mirror copied 0.33 nA 2.3% high at tt. VDS of M1 was only 48 mV,
  where the cascodes' drain-induced difference is worth about 0.7% per
  mV. The cascode bias now comes from each cell's own current and holds
  VDS of M1 near 0.10 V at 0.33 nA.
- A tail proportional to the channel current spread the four XO levels
  by 12 to 16 mV, because the pair's slope factor moves with its gate
  voltage. A clamp near 10 nA brought the spread to 1 to 2 mV at tt and
  ss_cold.
- With the cascode bias taken from the clamped tail, Y at 1 uA rose to
  0.639 V on ss_cold and the copy error reached 1.9% on ff_hot. The
  cascode bias now has its own branch.
- Settling with the regulator capacitor returned to VC read 45.3 us at
  tt. XO first dipped like a passive cascode and the regulator then
  refilled it from the output. A slower regulator read 39.4 us. With
  the capacitor returned to the gate line, the cascode gate follows a
  step and XO stays put, 24.6 us.
- Start-up at ff_hot with the 1 nA output: a slow regulator (2.9 pF)
  failed at tt, a 1.5 pF one with a 1:1 load failed at ff_hot (34% low
  at 5 ms), and a 2:1 load reads 5.90 ms. The regulator capacitor
  starts each power-up with RO at the gate line, about 0.44 V from its
  working level, and at 1 nA the regulator has under 1 nA to move it.
  An hvt pull-up from VC to RO leaked at ff_hot and spread XO by 175 mV,
  so it was removed.

19. Share error of the drawn core
=================================

The extracted core reads 2.98% at tt with passive output cascodes
against 2.84% for its schematic (share bench). Magic extracts every
finger as its own instance, so the drawn Mout has 24 instances where
the schematic has 12, and each adds gbmin across its drain junction
(4.86 pA against 2.46 pA at 0.2 V of VSD). With both drain rows
regulated the extracted core reads 2.50% at tt against 2.70% for its
schematic, because the regulated VSD is small and equal on both sides.

20. Settling and start-up with both drain rows regulated
========================================================

``settle`` read 23.4 us at tt with both drain rows regulated. With
internal nodes saved, Min's drain XI4 jumped 86 mV when IN4 stepped,
the input cascode's VSG change for ten times the current, and the input
regulator, with its capacitor on VSS, was too slow to absorb it. The
8 pF drain node delayed the current to D, the gate-line integrator
wound up and out4 overshot by 49%. The attempts were:

- The regulator capacitor returned to the gate line, so the cascode
  gate follows a step of G: 17.9 us at tt, start-up 3.78 ms at tt and
  4.70 ms at ff_hot (kept). The same change brought the steps bench
  from 5.7% to 2.5% at tt, because the capacitor no longer has to be
  slewed by a 0.1 nA tail after a channel falls to 1 nA.
- That capacitor at 10 pF and CD cut to 32 pF with a 12.5 kOhm zero:
  15.9, 13.9 and 19.4 us at tt, ss_cold and ff_hot, but the 1 nA
  output at ff_hot was 12% high 4 ms after power-up, because 10 pF on
  a 0.1 nA tail keeps XI drifting for tens of ms. Reverted.
- A stronger pull-up in the output regulator exposed a zero-current
  state: a channel whose output cascode is off has no regulator tail,
  because the tail is a copy of Y, so the cascode stays off. The 1 nA
  and 10 nA channels stuck near 10 pA after power-up. A tail floor
  from a 1/100 copy of Min met ff_hot (4.96 ms) but read 5.21 ms at
  tt. Both were reverted.

Settling stays missed. The gate-line loop still crosses at about
0.25 Mrad/s at 250 nA and out4 overshoots by about 22%. A falling
output must also follow VC down by about 44 mV on about 7 pF of drain
node, because its regulator holds XO relative to VC, which is a time
constant of about 3 us at 77 nA.

21. Model cards out of their range at ss
========================================

A plain ngspice run of the mirror at ss stopped with "Pclm is not
positive" for the cascode bias device MBI (nfet_01v8, W = 0.42 um,
L = 20 um), and the OTA tail MPT of the conveyor (pfet_01v8, the same
size) fails the same check. The sign-off simulator's start-up file
turns the model check off, so its runs went on with a negative Pclm,
and the start-up bench at ss_cold gave no figure, its operating point
failing with a singular matrix at MBI's source. MBI is now W = 0.45 um
and MPT L = 18 um, which the check accepts at ss, tt and ff.

22. Model exponent from two points
==================================

The first model bench took the pair exponent alpha from two spreads
only, (100, 3.16, 3.16, 3.16) nA and (1, 1, 1, 0.0316) uA, and drew
its line in ln(sum) through them. On the schematic at tt it missed
model_agreement with 2.20 points, worst on the 1 nA channel of
(1 uA, 1 nA, 1 uA, 1 uA), where the model read -3.57% against -1.37%.
The exponent does not follow the sum alone: each spread also tilts it
by its own levels and by the inputs' offset currents, so two points
set a slope that was 50% too steep. The bench now fits the offset
current and the exponent line over eight spreads and the settling
point, all off the share grid, by least squares on the share error.
The gap fell to 0.85 points on the schematic at tt.

23. Run time, and the simulator's gmin on every finger
======================================================

With the model bench, the whole CI took 46 minutes with the two
configurations in sequence and 34 minutes side by side, against the
30 minutes aimed at. Every operating point of the whole circuit took
about 15 s, because Magic writes each finger of the drawn core as its
own transistor (379 of them), against 3.5 s with the schematic. The
benches of signoff/chunorm.toml now run the same extraction with each
device's fingers merged into one instance with nf fingers and summed
junction areas (layout/merge.tcl), which signoff matches to the
schematic before it simulates it. An operating point then takes about
6 s.

The merge moved share_typ at tt from 2.52% to 2.86%, all of it on the
1 nA channels. ngspice adds its gmin of 1 pS across the junctions of
every transistor instance, so Magic's netlist carried 20 to 24 pS per
translinear device, which pulled a 1 nA channel down by about 3 pA.
With gmin at 1e-15 S both netlists give the same output within 0.01%
(+2.77% on a 1 nA channel beside 100 nA, against +2.49% per finger
and +2.83% merged, plain ngspice runs of the share deck at tt with the
extracted core and schematic blocks), so the merged netlist is the
nearer one, and its
figures are the ones reported. signoff/core.toml still simulates
Magic's own netlist, where the per-finger gmin remains.

24. Model dynamics first cuts
=============================

The model bench met these while the model gained its gate-line, VC and
drain-node lags (``signoff sim signoff/chunorm.toml model``, extracted
core, schematic blocks):

- OpenVAF refused a variable named ``floor``, a reserved word. It was
  renamed.
- With VC as a state solved from ``weights s = 1``, the operating point
  failed in both gmin and source stepping with NaN currents. From the
  zero starting guess the first Newton step set s near 5e8, which drove
  the output loads to NaN. The state is now the drawn current over Itot,
  which settles to 1, so every static equation is linear in its node.
- The drain lag taken from the -3 dB point of OUT against VC (0.40 pC)
  made the model's step up settle in 22.9 us against 17.9 us on the
  transistors, a gap of 28%. That transfer is not first order. The lag
  is now taken as a group delay (0.23 pC), and the gap fell to 10%.

25. Settling with the output drains neutralized
===============================================

The drain neutralizer (design notes, section 4) brought the isolating
bench's falling outputs from 13.7, 12.9 and 15.0 us to 6.7, 5.7 and
8.4 us, but the whole circuit's settle bench went from 17.9 to 22.3 us
at tt and from 15.8 to 21.7 us at ss_cold, and from 21.5 to 18.1 us at
ff_hot (``signoff sim`` and the sign-off run, extracted core,
schematic blocks). The falling outputs now follow the output devices'
current directly instead of lagging behind the charge of XO, and that
exposes two slower things. VC overshoots by about 2.1 mV, about -5.5%
in current, as the stepped channel's gate-line loop overshoots, and XO
sags about 5.5 mV below its level because its regulator is slow. At
tt the falling outputs dip to -7.1% at 38 us and come back inside 5%
at 41.8 us after the step at 20 us. With an ideal neutralizer the dip
is -4.7%. The attempts on the regulator, each on both benches at tt:

- Regulator capacitor CR 19 x 19 um: dip -10.4%, isolating bench
  15.4 us.
- CR 33 x 33 um: dip -6.0%, isolating bench 6.69 us, still outside 5%.
- CR 33 x 33 um with CN 21.5 x 21.5 um: dip -4.9%, but the isolating
  bench read 7.43 us, past its 7.4 us target.

The cell keeps CR 27 x 27 um and CN 22.25 x 22.25 um. The settling row
stays missed, and its remaining cost is the gate-line loop (design
notes, section 9).

26. Output drain neutralizer and start-up path first cuts
=========================================================

The mirror cell met these while its drain neutralizer and start-up
path were designed (whole circuit and ``benches/blocks/mirror.sp``,
extracted core, schematic blocks):

- A smaller regulator pair, for a smaller XO node, spread the drains.
  MR 0.5/4 against MA 16/1 spread drain_levels to 15.7 mV, MR 0.42/1
  against MA 53.8/1 spread XO by 19 mV over the channel currents and
  MR 1/1 against MA 128/1 by 3.8 mV, against 0.6 mV with 2/1 and
  256/1. The pair was kept.
- A replica capacitor on a copy of VC, mirrored onto XO in both
  directions, was not used. The mismatch between the two mirrors'
  quiescent currents reaches the output, and with quiescent currents
  small enough to avoid that the replica node is too slow.
- The first start-up path, a pull-down on RO with a 0.2 nA pull-up,
  fired in channels up to about 1 nA and collapsed XO (share error
  9.5%, drain spread 748 mV). The pull-up is now about 45 pA from four
  long devices in series, and the detector is half of M1.
- A pull-down on RO, even when off, added about 1.2 pA of junction
  gmin at RO and moved drain_levels from 0.59 to 1.37 mV. The path now
  sinks from the regulator tail.
- An uncapped tail sink collapsed XO after the release, and the 1 nA
  channel took 5.5 ms. The path now sinks through the tail clamp
  MLIM, and the channel takes 2.6 ms.
- A 0.42/20 nfet in the path's bias failed the operating point at ss
  (the card's negative Pclm, entry 21). It is 0.45/20.
- A gate-biased nfet in place of the neutralizer's back-to-back diodes
  turned on hard when N swung, because its gate was referred to
  ground, and the falling output took 18 us.
- The neutralizer's amplifier at 472 nA drew 3.37 uW in the four
  cells. It runs at 396 nA, with CN retuned. A slower drive
  over-drains XO, and at ss_cold with CN 22 um at 318 nA the falling
  outputs undershot past -5%.

27. Gate-line loop with a gain schedule
=======================================

A faster gate-line loop was tried on the conveyor against the
previous mirror cell (``signoff sim`` and plain decks with signoff's
corner headers, extracted core, schematic blocks). The conveyor is
unchanged, because every variant that sped up the loop missed another
row. The first cut raised the driver's gain from about 2.5 to about 8
(degeneration 380 to 20 um), moved the zero to 40 kOhm, added a 1/5
copy of Min into the driver output for a gain knee near 200 nA, and
an XI sense pair against Min's drain pole. It crossed at 0.41, 0.46
and 0.33 Mrad/s at 250 nA with 53.8 degrees or more, and the gate-line
cost on the falling outputs was -1.3, -3.6 and +1.9 us at tt, ss_cold
and ff_hot (settle 14.8, 13.2 and 18.0 us, falling outputs), with
share and power unchanged. It was reverted for these reasons:

- Start-up read 5.73, 4.61 and 7.88 ms. The 1 nA gate line reached its
  level in 0.6 ms, and the output regulator, with a sub-nA tail, then
  took until 5.7 ms to bring output 1 into its band.
- At ff_hot and low currents the driver output sat up to 0.23 V above
  VR, the schedule copy conducted backwards, and the 1 nA loop became
  4.6 times slower.
- The input regulator's loop at 300 pA on ff_hot never crossed 0 dB.

The attempts that followed:

- A gain that rises with current through a bypassed degeneration,
  with the schedule copy blocked from conducting backwards: margin
  51.1 degrees at ff_hot, but start-up 5.47 ms at tt (4.99 and 5.02 ms
  with the bypass clamped or weakened). Two other ways of feeding the
  copy into the driver oscillated during the supply ramp.
- The schedule alone at today's gain: start-up 3.82 ms, but the
  falling outputs took 21.0 us, a gate-line cost of 7.0 us at tt and
  9.5 us at ff_hot.
- A zero of 30 to 150 kOhm: the quiet gate lines came back within 1 mV
  in 1.5 to 5 us on the settle bench, but the falling outputs took
  19.3 to 31.7 us because the loop's integral part is too slow at
  today's gain.

CD cut alone to 30 or 20 pF and the degeneration cut alone both missed
start-up (5.20 and 6.04 ms, 5.67 ms). 25 pF of decoupling on VR in
each conveyor halved the kick but not its recovery. A 3.5 uA follower
changed nothing. Three limits remain. VR follows one gate line at about
-13 dB near the crossover, which costs about 8 degrees at 100 nA.
Min's drain pole holds the 100 nA crossover at 0.19 Mrad/s, where an
ideal input regulator gives 0.32. At 1 nA the start-up row ties the
loop to its present speed while the output regulator's tail is sub-nA.
The first cut may be taken up again with the mirror cell's start-up
path of this revision, which was not tried with it.

28. Drain neutralizer after a supply ramp
=========================================

The bench ``settle_history`` (design notes, section 9) was run before
any change, on the cells of entry 26 (``signoff sim``, extracted core,
schematic blocks, the tt and ss_cold decks run again in their folders
once the bench placed its breakpoints). After the supply ramp every node N sat at its rail,
0.4 mV, 0.01 mV and 18 mV below VDD at tt, ss_cold and ff_hot just
before the step, and the step settled in 19.3, 17.2 and 23.9 us, since
the neutralizer did nothing. Its back-to-back diodes hold N's DC level
with a time constant of 0.13 to 0.28 s, and the supply ramp leaves SUM
wherever the coupling through CA and C2 puts it. These attempts
followed, each on the schematic mirror with plain decks made from the
sign-off run folders:

- A power-up reset with the gain CA / C2 kept at 4 left N2 to N4
  0.40 V above XO before the step at tt, but only because the reset
  switch, whose gate was PUB itself and still rising, clamped N at
  about PUB plus a threshold (1.47 V) until about 8 ms. Without that
  clamp the bench's 2.4-decade history (1 nA to 250 nA) moves N by
  4 n UT ln 250, about 0.8 V, against 0.63 V of range above XO. The
  gain became 2 (CN 2 pF, C2 0.5 pF, CA 1 pF), which spans about three
  decades either way, and two long inverters now turn the switch off
  at once.
- With CN 2 pF the isolating bench's falling outputs undershot to
  -4.9% at tt. Where the well junction below was added the undershoot
  crossed the 5% band and the row read 11.8 us against 6.7 us. With
  CN 1.8 and 1.9 pF at the old 396 nA drive the bench read 7.18 and
  6.88 us at tt, and CN 1.9 pF still undershot to -4.98% at ss_cold.
  The amplifier's load is twice as large at the lower gain, so the
  drive rose to 480 nA, and CN 1.9 pF then reads 6.88, 5.78 and
  8.53 us with undershoots of -2.8, -3.5 and -2.6%.
- With the diodes' n-well on SUM, as before, and the well junction
  modelled at 8 um2 a device, the operating point at ff_hot put N
  0.48 V above SUM (1.733 V against 1.245 V), because the diodes cannot
  return the well's 70 C leakage. The well of both diodes and of the
  reset switch is now on N, which the amplifier drives, so SUM carries
  no junction to the substrate.
- The first reset let go about 1.6 ms after the ramp (90 pA into
  0.2 pF). The 1 nA channels' drains then still rose by about 60 mV,
  and N settled 0.13 V above XO at tt, which left the stepped channel
  0.16 V of margin before its step. The capacitor became 0.4 pF, so
  the switch lets go after the drains have settled.
- The bench's breakpoint pulse first had zero width, and ngspice then
  places no breakpoints, so the step ran on steps of up to 2 us and
  read 18.8 us at tt against 19.3 us with breakpoints 20 ns apart.
  Breakpoints 40 ns apart read the same within 1 ns in 56% of the
  time, and the bench keeps them.

Start-up went from 3.08, 3.07 and 2.62 ms to 3.91, 3.38 and 4.52 ms at
tt, ss_cold and ff_hot (sign-off run). Before, node N rose to its rail
during the ramp and pushed
about 0.9 pC through CN into the 1 nA channel's drain, which charged
it early. The reset holds N on XO, so that charge now comes from the
channel itself, and at ff_hot the 1 nA output overshoots by 6% at
4.2 ms behind its slow drain regulator. A release after 0.1 pF in
place of 0.4 pF brought ff_hot to 2.86 ms, because the neutralizer
then carries the drain's charge while it settles, but it left N 0.19 V
above XO, which the bench's history cannot afford. The start-up row
holds with 0.48 ms to spare at ff_hot and reads 3.86 ms at ff, 70 C,
1.62 V (``signoff sim``, before the inverters of the reset).

29. Start-up with one output at 0.33 nA
========================================

With inputs of (1, 1000, 1000, 1000) nA the start-up bench read
12.0 ms at tt (``signoff sim`` on the cells of entry 28, extracted
core, schematic blocks). Output 1, at 0.33 nA, sat 50 to 58% low from
2 to 5 ms. The output regulator's capacitor CR holds
RO - G, which must reach 0.44 V at tt, but it starts every power-up at
0 V. While the conveyors wake, the gate lines and VC dip for about
20 us, and with RO - G near zero the cascode drains XO, which sat
0.26 V below its level at 0.2 ms. From there a tail of a seventh of a
0.15 to 0.33 nA output moved RO at about 35 mV/ms.

The attempts below were plain decks made from the bench's run folders,
with the schematic mirror cell and the extracted core, on that pattern
at tt unless a corner is named:

- A larger regulator tail alone, two to five times the fraction or an
  extra 0.3 to 20 nA sink: RO wound up to VDD while XO rose on the
  0.33 nA of the output device, 7.4 ms or more.
- An ideal current of 2 to 10 nA into XO, decaying over 0.2 to 1 ms:
  the charge left through the cascode, XO fell back when the current
  stopped, 7.2 ms or more.
- RO held at G plus its settled RO - G by an ideal source: 2.6 and
  4.6 ms for errors of -11 and +11 mV released at 1.5 ms, 5.6 and
  6.4 ms for -20 and -40 mV, and 4.8 to 5.8 ms for any error released
  20 to 100 us after the ramp. The settled RO - G is 0.44, 0.37 and
  0.49 V at tt, ss_cold and ff_hot, and a replica of hvt and lvt pfets
  missed it by 80 to 100 mV at ff_hot, where the cascode sits at a VSG
  of -0.47 V.
- The output cascode held off until 0.2 to 2 ms: RO overshot below its
  level on the start-up path's 10 nA tail, 6.8 ms or more.
- An ideal start-up current of 10 to 100 nA into every input, decaying:
  4.4 ms at best.
- An ideal transconductance of 20 nS from VC - n UT ln 64 into XO
  with the regulator tail tripled read 1.0 ms, and 4.8 to 6.0 ms with
  10 nS or a doubled tail. This became the power-up assist (design
  notes, section 4).

The assist met these while it was built:

- The OTA's tail copy of W 60 um at L 8 um read 3.1, 3.2 and 3.4 ms
  at tt, ss_cold and ff_hot, but its 480 um2 of gate on the mirror
  input slowed the mirror, and settling_core rose from 6.88 to 9.33 us
  at tt (``signoff sim``). With MIA's gate on XO only through a switch
  it read 9.06 us, with W 40 um at L 4 um 7.52 us, and with W 25 um at
  L 1 um 6.98 us. A short copy carries about a third of its W/L ratio
  relative to M1.
- The same copy with its gate switched onto the mirror input only while
  the OTA ran: 7.1 ms at ss_cold.
- A fixed OTA tail of about 5 nA from VBN: 4.6 ms at tt.
- The OTA balances about 1 to 5 mV from the regulator pair, and the
  offset moves with the corner. With the tail copy at W 40 um and
  L 4 um, MIA of 15, 16, 17 and 18 fingers read 4.7, 4.3, 2.5 and
  1.7 ms at tt and 4.6, 4.2, 4.1 and 4.2 ms at ss_cold. It has 17, and
  with the tail copy at W 25 um and L 1 um the bench read 3.94, 4.15
  and 3.12 ms on this pattern (``signoff sim``).
- The regulator's extra tail ended with the OTA: 4.3 ms at ff_hot
  against 3.7 ms when it lasts until the reset lets go. Four times the
  tail read 6.0 ms at ss_cold and twice 5.2 ms at tt.
- MIA's gate behind a switch of its own, pulled to VSS while the OTA
  is off, read 7.12% at ff_hot on the stretch row share_300pA_hot,
  against 6.58% without the assist (``signoff sim`` of share_low at
  70 C), because each junction on XO adds the simulator's gmin across
  the drain offset. With MIA's gate on the OTA's own output behind the
  one output switch it reads 6.81%, and the bench reads 3.98, 3.78
  and 3.09 ms.

A 1 us supply ramp whose detector currents rise with the supply still
misses the row: 11.1, 6.5 and 7.1 ms at tt, ss_cold and ff_hot with
(1, 1000, 1000, 1000) nA and 10.6, 6.0 and 6.8 ms with (1, 10, 100,
1000) nA, against 12 ms or more and 9.7 ms before the assist at tt and
ff_hot on the first pattern (plain decks made from the bench's run
folders). There the late output is high, because gate line 1 creeps
by about 30 mV between 1 and 8 ms at ff_hot while the conveyor's
integrator settles at 1 nA, which the assist does not reach.
