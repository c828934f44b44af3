<!-- ------------------------------------------------------------------
     README.md  Chunorm four-channel translinear current normalizer
     ------------------------------------------------------------------ -->

# Chunorm

Chunorm is a four-channel current-mode normalizer IP for a sub-GHz
wake-up receiver on SKY130. It scales four detector currents of 1 nA to
1 uA by one shared gain so that the four outputs always sum to
Itot = 1 uA, and it buffers the log of the total input as an RSSI
voltage into 2 pF.

The normalizer is the translinear circuit of Vittoz, "Analog VLSI signal
processing: why, where and how?", section "Collective computation". Each
translinear device is a pfet_01v8_hvt in weak inversion with its source
tied to its own n-well: the input devices share a well at the rail VR,
and the output devices share one at the common node VC. Every
translinear drain is held at a fixed level below its well by a
regulated cascode, so drain effects are common to all channels.

```
                 VDD
      +-----------+------+        +----------+
      | rail (FVF, Cc)   |--VR-+  |   itot   |<-- IREF
      +------------------+     |  +----+-----+
                               |       | VC -------------> buffer --> RSSI
 INi --> conveyor i            v       v
 VREF    Mc, OTA, driver  +-----------------------------+
            ---- Gi ----->| core  Min_i+casc  Mout_i+casc|-- Yi --> mirror i --> OUTi
            <--- Di ------|       well VR     well VC    |
                          +-----------------------------+
 conveyor i also holds Min's drain XIi at XR (0.21 V below VR);
 mirror i also holds Mout's drain XOi about n UT ln 64 below VC
 biasgen (from IREF): bias currents, VD0, VBN, VBP
```

## 1. Results

The table below holds every row of the specification from the sign-off
run `signoff run signoff/chunorm.toml` (the run that CI makes) at the
three corners of the lock: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V,
0 C) and ff_hot (ff, 1.98 V, 70 C). The core and the Itot source are
drawn, and every transistor figure comes from their extracted layout
(the core's fingers merged per device) with the other blocks as
schematics. model_agreement comes from the model bench, which runs the
Verilog-A model against the transistors. doc/datasheet.rst gives the
same run in full.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| share_typ | 3% at tt | 2.96% | | | met |
| share_corners | 5% | 2.96% | 3.94% | 2.05% | met |
| mismatch_out1 to 4 | sigma 3% | 1.21 to 1.35% | | | met |
| function_typ | 3% at tt | 2.91% | | | met |
| function_corners | 5% | 2.91% | 3.83% | 2.06% | met |
| rssi_linearity | 1 dB | 0.14 dB | 0.19 dB | 0.10 dB | met |
| settling | 10 us | 22.2 us | 21.8 us | 18.2 us | missed |
| pm_buffer | 55 deg | 72.1 | 77.1 | 67.6 | met |
| pm_conveyor | 45 deg | 56.2 | 56.7 | 54.0 | met |
| pm_rail | 45 deg | 61.8 | 66.7 | 56.0 | met |
| startup | 5 ms | 3.98 ms | 3.78 ms | 3.09 ms | met |
| power | 65 uW at tt | 55.9 uW | | | met |
| model_agreement | 1.5 points at tt | 0.82 | | | met (model) |
| share_300pA_hot (stretch, 70 C) | 5% | 6.1% | 5.3% | 6.8% | missed |
| rssi_wide (stretch) | 1 dB | 0.18 dB | 0.24 dB | 0.12 dB | met |

share_typ holds with 0.04 points to spare. Its worst case, (1, 1, 50,
1) nA, lies between the grid points of the share bench and was found
by the model's long sweep, so the bench now holds it.

The configuration adds rows of its own for cases found in review and
for the datasheet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| d_above_in (D above IN) | 0.32 V | 0.41 V | 0.46 V | 0.36 V | met |
| rail_m1_saturated (VSD of M1) | 0.1 V | 1.12 V | 0.94 V | 1.30 V | met |
| d_window (input cascode margin) | 0.1 V | 0.42 V | 0.19 V | 0.64 V | met |
| pm_regulator (both drain regulators, 0.3 nA to 1 uA) | 45 deg | 65.8 | 70.1 | 60.5 | met |
| drain_levels (spread of each regulated drain row) | 5 mV | 0.59 mV | 1.29 mV | 8.7 mV | missed at ff_hot |
| settling_core (settle step, gate line 4 held at its final level) | 10 us | 7.0 us | 5.9 us | 8.7 us | met |
| settling_history (settle step after a supply ramp and a decade's change) | 10 us | 22.3 us | 21.8 us | 18.2 us | missed |
| neutralizer_range (each drain neutralizer's margin before that step) | 0.1 V | 0.29 V | 0.33 V | 0.22 V | met |
| neutralizer_start (neutralizers in range after the supply ramp) | 5 ms | 0.010 ms | 0.011 ms | 0.009 ms | met |
| startup_zero (start from every output cascode off) | 5 ms | 2.43 ms | 2.53 ms | 2.28 ms | met |
| start_path (start-up path current, every share pattern) | 1 pA | 0.022 pA | 0.002 pA | 0.40 pA | met |
| model_settle_gap (model against transistors, settle step) | 25% at tt | 21.3% | | | met (model) |
| share_offsets (systematic offset, inputs 100 nA) | 1% | 0.00% | 0.00% | 0.00% | met |
| rssi_slope, rssi_slope_temps (tt at 0, 27, 70 C) | -120 to -60 mV | -79.4, -87.1, -99.3 | | | met |
| share_ss_warm (ss, 1.62 V, 40 and 70 C) | 5% | | 2.72%, 2.08% | | met |

The drawn core's own configuration, `signoff run signoff/core.toml`,
holds core_share_typ on Magic's netlist of the core and Itot source
at tt (2.60% against 3%) and share_offsets at every corner (0.00%),
with DRC clean, LVS matched and all three planted faults caught. The
drawn core takes 0.146 mm2 and the Itot source 0.0035 mm2, for
0.066 mm2 of translinear gate.

The RSSI slope is -87.1 mV per decade at tt and drifts by -0.29 mV per
decade per kelvin, proportional to absolute temperature. Power at tt
splits into 15.9 uW of bias, 31.1 uW of conveyors, 3.9 uW of mirrors
with their regulators and drain neutralizers and 5.0 uW of buffer.

Settling stays missed. With gate line 4 held at its final level from
the step (row settling_core, the isolating bench) every output settles
in 7.0, 5.9 and 8.7 us, because the mirror cell's drain neutralizer
keeps the charge of each output device's drain out of its output. On
the whole circuit the gate-line loop of the stepped channel, which
crosses at about 0.25 Mrad/s at 250 nA, takes the falling outputs to
22.2, 21.8 and 16.8 us and the stepped output to 15.9, 14.9 and
18.2 us. The step back from 250 to 25 nA takes 48 to 66 us. Design
notes, section 9, and doc/failures.rst, entries 16, 18, 20, 25 and 27,
give the mechanisms and the attempts.

The drain neutralizer works from a real power-up (figures from the
sign-off run, extracted core, schematic blocks). A reset in each
mirror cell holds its summing node on its output until the drains have
settled after the supply ramp, and its gain of 2 keeps it in range
while a channel moves about three decades. The bench settle_history
ramps the supply, moves the inputs from (1000, 1, 1, 1) nA to 25 nA
and then steps IN4 to 250 nA. Every neutralizer is in range from
about 10 us after the ramp, and the step settles within 0.05 us of the
settle bench at every corner, so settling_history stands open with
settling.

Start-up is timed from a supply ramp of 0 V to VDD in 10 us, with the
detector sinks and VREF present from the start, for the input
patterns (1, 10, 100, 1000), (1, 1000, 1000, 1000) and (1000, 1, 1, 1)
nA. Every output is within 5% of its final value after 3.98, 3.78 and
3.09 ms at tt, ss_cold and ff_hot for the slowest pattern (sign-off
run, extracted core, schematic blocks). A power-up assist in each
mirror cell holds the output drain at its regulated level for the
first 0.9 to 2.4 ms and triples the drain regulator's tail until the
neutralizer's reset lets go, so that a 0.33 nA output no longer waits
on a regulator tail of tens of picoamperes (design notes, section 4;
doc/failures.rst, entry 29). A 1 us ramp whose detector currents rise
with the supply misses the 5 ms row, because gate line 1 then creeps
for milliseconds at 1 nA.

The model's long sweep (`make sweep-long`, outside CI, 50 000
fixed-seed patterns a corner) is recorded in doc/records and in the
datasheet, section 8. The model's worst share error there is 3.03% at
tt, a miss against 3% that is recorded as such, 4.03% at ss_cold and
2.17% at ff_hot. Those records come from the previous revision of the
circuit, before the drain neutralizer and the start-up path, and the
long sweep was not run again for this one. The share bench reads the
same 2.96%, 3.94% and 2.05% on both revisions.

## 2. Getting started

Two commands set up and check a fresh machine, from the project's root:

    make typ        # the whole circuit at tt, inputs stepped from 1 nA to 1 uA
    bash .ci/run    # installs what is missing, then make check

`make check` netlists every schematic, draws the core and the Itot
source, extracts the core and merges its fingers, compiles the model,
runs the tests, then `signoff run` on signoff/chunorm.toml and
signoff/core.toml side by side, and prints both logs, signoff/pending
and both verdicts. The last whole run took 25 minutes on 8 cores.

Other targets: `make corners`, `make mc SEED=7`, `make gmid` (device
sweep), `make layout`, `make lvs` and `make pex` (`signoff extract` of
both drawn cells), `make merged` (the core's netlist with its fingers
merged), `make model` (the Verilog-A model, compiled by OpenVAF into
build/model), `make sweep-long` (the model's long sweeps at every
corner, 7 to 10 minutes a corner on an idle machine, written to
doc/records) and `make datasheet`
(doc/datasheet.rst and its plots from the last sign-off runs in
build/signoff and the records).

## 3. Tools

The project needs the SKY130 kit (sky130A) under $PDK_ROOT, xschem,
ngspice 45, Magic, Netgen, KLayout, OpenVAF, tclsh with tcltest, GNU
make, Python 3.11 with NumPy and matplotlib (the datasheet and its
tests; `.ci/run` installs matplotlib where it is missing) and the
sign-off command `signoff`. `signoff` is the project's sign-off: it
judges every row on the transistor benches at the locked corners, and
for the drawn cells it adds DRC, LVS and extraction. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf cells: conveyor, core, itot, rail, biasgen, mirror, buffer |
| netlist | bias.spice and chunorm.spice, the netlists above the leaves |
| layout | Magic Tcl scripts of the core and the Itot source, the finger merge, and the script of the core's picture |
| model | the Verilog-A model |
| benches | one ngspice deck per sign-off bench, the model bench, the long sweep, the fixture, gmid.sp |
| benches/blocks | block testbenches used while designing |
| benches/post | Tcl measurements on the benches' data files |
| signoff | configurations, locked limits and the pending list |
| tests | measurement, merge and datasheet tests, test cases and planted faults |
| doc | datasheet and its generator, plots, long-sweep records, design notes, design review and design failures |

## 5. Open items

signoff/pending lists every row that is not met, each with its reason
and best figure. At this state they are settling, settling_history and
drain_levels, all measured and missed. share_300pA_hot, a stretch row, is missed too.
signoff/rail.limits.toml and signoff/buffer.limits.toml are copies of
the lock for the rail follower and the RSSI buffer once they are
drawn, and no configuration includes them yet.
