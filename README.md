# padtrim

padtrim is an 11-bit programmable bias-voltage DAC channel for the analog
bias lines of a SKY130 image-sensor readout chip. A split
charge-redistribution array of MIM capacitors (6-bit upper array, 5-bit lower
array, slightly oversized bridge) sets a floating top plate, and a gain-of-two
buffer drives the 5 pF bias line. A 4-bit trim bank on the lower top plate is
stepped up from zero at start-up until the shared comparator sees one upper-LSB
step equal to the all-ones lower step plus one, with each comparison made in
both polarities so that the comparator's offset cancels. Four channels share
one comparator, one sequencer and one bus.

## 1 Block diagram

```
 VREFP VREFN                                              padtrim_channel
   |     |   +-------------------------------------------------------------+
   +-----+-->| padtrim_core: upper array 1..32 Cu on X, lower 1..16 Cu +   |
             | termination on Y, bridge Cb, trim bank t..8t on Y, switches |
             |        X ---> padtrim_buffer (gain 2) ---+---> OUT (5 pF)   |
             |        FB <--------- divider tap --------+                  |
             +-------------------------------------------|-----------------+
                                                         | padtrim_busswitch
     channels 1 to 3 (bus switches) ---------------------+--- BUS ---> ATEST
                                                         |   (test switch)
                               padtrim_comparator <------+
                                  | decision
                                  v
 CLK RST_N CODE ADDR WE ---> padtrim_logic ---> plates, trim, resets, DONE,
 REFRESH TEST TEST_CMP TRIM_FORCE              CAL_FAIL, COMP_OUT
```

## 2 Results

The figures below come from the whole sign-off run (`signoff run
signoff/padtrim.toml`, as `.ci/run` calls it) on a clean clone on
2026-12-23, which ended in SIGNOFF PASS. The core is simulated from its drawn
layout (capacitance extracted by signoff), and every other block from its
schematic. Nominal runs have no mismatch, and the seeded ranges cover
signoff's five fixed mismatch samples at each corner. The corners are tt
(1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 85 C).

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Carry DNL after trim, nominal, worst of six (LSB) | +0.33 | -0.09 | +0.23 | within +/-1 | channel |
| Carry DNL after trim, five seeds (LSB) | -0.42 to +0.48 | -0.34 to +0.56 | -0.08 to +0.38 | within +/-1 | channel |
| Endpoint INL at the measured codes, nominal (LSB) | -0.29 | +0.12 | -0.22 | within +/-2 | channel |
| Calibration of channel 0 from RST_N, nominal (cycles) | 61.8 | 61.8 | 61.8 | at most 128 | channel |
| Calibration, five seeds (cycles) | 61.8 to 67.8 | 61.8 to 67.8 | 61.8 to 67.8 | at most 128 | channel |
| Final trim code, nominal | 8 | 7 | 8 | 1 to 14 | channel |
| Final trim code, five seeds | 7 or 8 | 7 or 8 | 8 | 1 to 14 | channel |
| Span at OUT, nominal (V) | 0.7837 | 0.7852 | 0.7821 | | channel |
| LSB at OUT, nominal (uV) | 382.8 | 383.6 | 382.1 | | channel |
| Full-scale settling into 5 pF, up / down (ns) | 290 / 290 | 350 / 340 | 200 / 240 | at most 1000 | step |
| Full-scale overshoot, up and down (% of the step) | 0 | 0 | 0 | | step |
| Slew rate of the step up, 20% to 80% (V/us) | 7.3 | 6.5 | 8.0 | | step |
| Buffer phase margin, 5 pF (deg) | 86.0 | 93.2 | 77.6 | at least 55 | loop |
| Buffer input range for X (V) | 0.054 to 0.809 | 0.051 to 0.723 | 0.093 to 0.892 | 0.17 to 0.62 | loop |
| Buffer input floor at ff, 85 C, 1.62 V (V) | | | 0.148 | at most 0.17 | loop |
| Hold droop over 100 us (LSB) | | | 0.052 | below 1 | droop |
| Power at 1 MS/s, logic as transistors (uW) | 177.6 | | | at most 400 | power |
| Comparator noise at X, estimate from .noise (uV rms) | 32.2 | 26.0 | 42.9 | at most 48.8 | noise |
| Comparator memory, held value after decisions 0.1 mV either side of the trip point (mV) | 0.0013 | 0.0006 | 0.0009 | at most 0.1 | memory |
| Decisions 0.1 mV either side of the trip point that missed, of four | 0 | 0 | 0 | 0 | memory |
| Output noise 10 Hz to 1 MHz, estimate from .noise (uV rms) | 126.5 | 122.6 | 134.9 | below 150 (stretch) | noise |

The logic's rows come from the OpenROAD flow on the four slices (sky130hd,
slow and fast Liberty with a 5% derate), which the table below gives.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Worst setup slack, slow and fast corners (ns) | 9.37 | at least 0 | flow |
| Worst hold slack, slow and fast corners (ns) | 0.105 | at least 0 | flow |
| Routing, DRC and antenna violations | 0 | 0 | flow |
| Self-checking bench failures, four slices | 0 | 0 | logic |
| Unknown outputs after reset, RTL and gates | 0 | 0 | logic |

Every seeded run ends calibration within one code of the core's balance
code and every carry lies within -0.42 to +0.56 LSB. The buffer's output
stage was doubled to 80 uA since the previous clean-clone run, which took
the overshoot of the step up from 17% to none at tt and added 70 uW (design
failures). The ss nominal run ends at trim code 7 with a balance near 7.2:
one of its comparisons lies within the solvers' difference of the
comparator's threshold (an earlier run reached it only with ngspice's
default matrix solver), so either code is what the search gives there.

The array's own figures come from its block bench (`make sim-core
CORNER=...`, nominal), run on 2026-12-22 on the extracted core and, with
`--schematic`, on the schematic of that day (bridge 7.56 um, no wiring). The
calibration coupling error comes from the core's own configuration
(datasheet, Section 5).

| Figure | tt | ss | ff |
|---|---|---|---|
| Balance trim code, extracted core | 7.38 | 7.16 | 7.60 |
| Balance trim code, schematic | 6.36 | 6.28 | 6.41 |
| Balance trim code, schematic, first cut | 7.50 | 7.69 | 7.23 |
| Trim step, extracted core (LSB) | 0.457 | 0.463 | 0.444 |
| Calibration coupling error, extracted core (LSB) | 0.0023 | | |

The model's rows come from the model bench, and its agreement with the
transistors from the agreement bench (datasheet, Section 7.4), in the same
clean-clone sign-off run. Each run measures its own block benches on the
extracted core at its corner and seed; the comparator is its schematic. The figures are the
model's, except the agreement gap, which sets the model against one ngspice
run of the channel with the extracted core. The seeded ranges cover ten
seeds for the model and three for the agreement at each corner.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| INL over all 2048 codes after trim, nominal (LSB) | -0.32 | -0.10 | -0.27 | within +/-2 | model |
| DNL at every code after trim, nominal (LSB) | +0.33 | -0.11 | +0.25 | within +/-0.5 (stretch) | model |
| INL over all 2048 codes after trim, ten seeds (LSB) | -0.41 to +0.37 | -0.29 to +0.46 | -0.32 to +0.37 | within +/-2 | model |
| DNL at every code after trim, ten seeds (LSB) | -0.56 to +0.58 | -0.48 to +0.60 | -0.63 to +0.50 | within +/-0.5 (stretch) | model |
| same, seeds outside +/-0.5 | 3 of 10 | 1 of 10 | 1 of 10 | | model |
| Carry DNL before trim, ten seeds (LSB) | -4.74 to -4.33 | -4.61 to -4.20 | -4.88 to -4.48 | | model |
| Balance trim code, ten seeds | 7.23 to 7.32 | 7.05 to 7.14 | 7.40 to 7.49 | | model |
| Final trim code of the model's search, ten seeds | 7 or 8 | 7 or 8 | 7 or 8 | | model |
| Trim step, ten seeds (LSB) | 0.444 to 0.453 | 0.453 to 0.458 | 0.432 to 0.439 | | model |
| Agreement gap, three seeds (LSB) | 0.018 to 0.052 | 0.033 to 0.060 | 0.062 to 0.217 | at most 0.5 | agreement |
| Agreement gap, nominal, with the calibration (LSB) | 0.020 | 0.455 | 0.158 | at most 0.5 | agreement |
| same, forced-code carries alone (LSB) | 0.020 | 0.081 | 0.158 | | agreement |
| Final trim code, channel / model, nominal | 8 / 8 | 7 / 8 | 8 / 8 | | agreement |
| Balance trim code from the forced carries, nominal | 7.37 | 7.19 | 7.58 | | agreement |

The DNL at every code is a stretch row and misses at 5 of the 30 seeds; it
stands in `signoff/pending`. At ss the nominal channel ends calibration at
trim code 7 and the model's search at 8, one code apart, which the
agreement row takes as one trim step (0.455 LSB) and passes. The channel's
code 7 at ss is the one that the note below the first table explains. After
trim the carries lie within half a trim step (0.23 LSB) of zero before the mismatch of the upper units, and that
mismatch takes the worst carry of some seeds past 0.5 LSB. Before trim every
carry is about -4.3 LSB, which is what the oversized bridge gives at trim
code 0.

## 3 Getting started

Two commands do everything on a fresh machine with the tools of Section 4:

    make sim-channel      # build the logic and run the channel at typical
    make test             # build and run the project's tests

`make sim-BENCH CORNER=ss` runs any other bench at one corner, `make
logic-bench` runs the logic's own bench and `make flow` takes the four-slice
logic through the OpenROAD flow in `build/flow`. The recorded runs are made
by `make refresh-run`, `make late-ibias`, `make memory-seeds` and `make
crossings`, which write `runs/`, and `make plots` writes the datasheet's
plots in `doc/`.

## 4 Tools

Required: ngspice 45 with the XSPICE code models and ivlng, yosys with
read_slang, Icarus Verilog, Magic, Netgen and KLayout with its Python module
(for the drawn core's extraction, LVS, DRC and picture), OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), Python 3 with
pytest, GNU make, and the sky130A PDK under `$PDK_ROOT`. `make plots` also
needs matplotlib, which CI does not use. Sign-off is by `signoff`,
which must be installed; it judges the benches and the drawn core against the
specification's limits, and only a run whose last line reads `SIGNOFF PASS`
is signed off.

CI (`.ci/run`) installs what it needs, runs `make`, `make test`, prints
`signoff/pending` and runs `signoff run` on every configuration in `signoff/`,
the two configurations side by side. On a clean clone with 8 cores and an
empty HOME it took 1783 s on 2026-12-23 (the time that `.ci/run` prints),
ending in SIGNOFF PASS for both configurations. The run before it, on the
same benches and circuits, with only documents, plots, recorded test inputs
and a shared print routine of the model benches changed, took 1949 s, and the figures of Section 2 come
from that run; the two runs gave the same figures.

## 5 Datasheet

The padtrim datasheet (`doc/datasheet.rst`) gives the ports, normal
operation, calibration with its timing, refresh with its excursion and
interval, test mode, the electrical characteristics at tt, ss and ff, the
layout, the tester's procedure and the verification: the benches and
planted faults, the simulation time, the range crossings, and the model and
its agreement with the transistors. Design failures and their fixes are
kept in `doc/failures.rst`, and the findings of the design reviews with the
test or run that covers each in `doc/design_review.rst`.
