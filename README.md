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
and the output devices share one at the common node VC.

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
 biasgen (from IREF): bias currents, VD0, VBN, VBP, CI = VR - Vsh, CO = VC - Vsh
```

## 1. Results

The table below holds every row of the specification from the sign-off
run `signoff run signoff/chunorm.toml` (the run that CI makes). Every
figure is from the schematic, at the three corners of the lock: tt
(1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C).
Nothing is drawn yet, so no figure is from an extracted layout, and
there is no model yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| share_typ | 3% at tt | 2.67% | | | met |
| share_corners | 5% | 2.67% | 4.32% | 8.34% | missed at ff_hot |
| mismatch_out1 to 4 | sigma 3% | 1.04 to 1.48% | | | met |
| function_typ | 3% at tt | 2.78% | | | met |
| function_corners | 5% | 2.78% | 4.38% | 8.33% | missed at ff_hot |
| rssi_linearity | 1 dB | 0.14 dB | 0.20 dB | 0.08 dB | met |
| settling | 10 us | 26.0 us | 36.4 us | 31.7 us | missed |
| pm_buffer | 55 deg | 72.1 | 77.1 | 67.6 | met |
| pm_conveyor | 45 deg | 61.9 | 58.4 | 62.9 | met |
| pm_rail | 45 deg | 53.4 | 58.4 | 48.0 | met |
| startup | 5 ms | 4.64 ms | 4.36 ms | 5.70 ms | missed at ff_hot |
| power | 65 uW at tt | 62.0 uW | | | met |
| model_agreement | 1.5 points | | | | not built |
| share_300pA_hot (stretch, 70 C) | 5% | 26.6% | 25.8% | 27.7% | missed |
| rssi_wide (stretch) | 1 dB | 0.15 dB | 0.24 dB | 0.12 dB | met |

The configuration adds rows of its own for cases found in review.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| d_above_in (D above IN) | 0.32 V | 0.41 V | 0.45 V | 0.36 V | met |
| rail_m1_saturated (VSD of M1) | 0.1 V | 1.12 V | 0.94 V | 1.30 V | met |
| d_window (input cascode margin) | 0.1 V | 20 mV | 8 mV | 19 mV | missed |
| share_ss_warm (ss, 1.62 V, 40 and 70 C) | 5% | | 4.08%, 8.74% | | missed at 70 C |

The RSSI slope is -87.4 mV per decade at tt, -79.2 at ss_cold and
-100.3 at ff_hot (rssi bench). After a falling step an output of
0.33 nA takes about 15 ms to come within 5% (steps bench), which is why
the settling and start-up rows are missed; doc/failures.rst, entry 8,
gives the cause.

## 2. Getting started

Two commands set up and check a fresh machine, from the project's root:

    make typ        # the whole circuit at tt, inputs stepped from 1 nA to 1 uA
    bash .ci/run    # installs what is missing, then make check

`make check` netlists every schematic, runs the measurement tests and
then `signoff run signoff/chunorm.toml`, and prints signoff/pending.
Other targets: `make corners`, `make mc SEED=7`, `make gmid` (device
sweep). `make layout`, `lvs`, `pex`, `model`, `datasheet` and
`sweep-long` are not built yet and fail with that message.

## 3. Tools

The project needs the SKY130 kit (sky130A) under $PDK_ROOT, xschem,
ngspice 45, tclsh with tcltest, GNU make and the sign-off command
`signoff`. `signoff` is the project's sign-off: it judges every row on
the transistor benches at the locked corners. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf cells: conveyor, core, itot, rail, biasgen, mirror, buffer |
| netlist | bias.spice and chunorm.spice, the netlists above the leaves |
| benches | one ngspice deck per sign-off bench, the fixture, gmid.sp |
| benches/blocks | block testbenches used while designing |
| benches/post | Tcl measurements on the benches' data files |
| signoff | configuration, locked limits and the pending list |
| tests | measurement tests, test cases and planted faults |
| doc | design notes, design review and design failures |

## 5. Open items

signoff/pending lists every row that is not met and every part that is
not built, each with its reason. At this state they are:
share_corners, function_corners, settling, startup, model_agreement,
d_window and share_ss_warm (rows), and the core and Itot layouts, the extracted-core share figure,
the Verilog-A model, the datasheet, the long sweep, the layout and
model faults, and the runs at the crossings of the specification's
ranges (parts).
