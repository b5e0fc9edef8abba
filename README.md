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
2026-12-23 (CI time 1408 s), which ended in SIGNOFF PASS. The core is
simulated from its drawn layout (capacitance extracted by signoff), and
every other block from its schematic. Nominal runs have no mismatch, and the
seeded ranges cover signoff's five fixed mismatch samples at each corner.
The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 85 C).

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Carry DNL after trim, nominal, worst of six (LSB) | -0.11 | -0.03 | -0.20 | within +/-1 | channel |
| Carry DNL after trim, five seeds (LSB) | -0.16 to +0.35 | -0.10 to +0.42 | -0.25 to +0.33 | within +/-1 | channel |
| Endpoint INL at the measured codes, nominal (LSB) | +0.09 | +0.11 | +0.14 | within +/-2 | channel |
| Calibration of channel 0 from RST_N, nominal (cycles) | 61.8 | 55.8 | 61.8 | at most 128 | channel |
| Calibration, five seeds (cycles) | 55.8 to 67.8 | 55.8 to 67.8 | 61.8 to 67.8 | at most 128 | channel |
| Final trim code, nominal | 7 | 7 | 7 | 1 to 14 | channel |
| Final trim code, five seeds | 7 | 7 | 7 or 8 | 1 to 14 | channel |
| Span at OUT, nominal (V) | 0.7838 | 0.7852 | 0.7822 | | channel |
| LSB at OUT, nominal (uV) | 382.9 | 383.6 | 382.1 | | channel |
| Full-scale settling into 5 pF, up / down (ns) | 290 / 290 | 350 / 340 | 200 / 240 | at most 1000 | step |
| Full-scale overshoot, up and down (% of the step) | 0 | 0 | 0 | | step |
| Slew rate of the step up, 20% to 80% (V/us) | 7.3 | 6.5 | 8.0 | | step |
| Buffer phase margin, 5 pF (deg) | 86.0 | 93.2 | 77.6 | at least 55 | loop |
| Buffer input range for X (V) | 0.054 to 0.809 | 0.051 to 0.723 | 0.093 to 0.892 | 0.17 to 0.62 | loop |
| Buffer input floor at ff, 85 C, 1.62 V (V) | | | 0.148 | at most 0.17 | loop |
| Hold droop over 100 us (LSB) | | | 0.052 | below 1 | droop |
| Power at 1 MS/s, logic as transistors (uW) | 177.7 | | | at most 400 | power |
| Comparator noise at X, estimate from .noise (uV rms) | 32.2 | 26.0 | 42.9 | at most 48.8 | noise |
| Comparator memory, held value after decisions 0.1 mV either side of the trip point (mV) | 0.0013 | 0.0006 | 0.0009 | at most 0.1 | memory |
| Decisions 0.1 mV either side of the trip point that missed, of four | 0 | 0 | 0 | 0 | memory |
| Comparator decision at 10 uV of overdrive, from the strobe (ns) | 43.8 | 76.8 | 28.8 | at most 87.5 | decision |
| Output noise 10 Hz to 1 MHz, estimate from .noise (uV rms) | 126.5 | 122.6 | 134.9 | below 150 (stretch) | noise |

The logic's rows come from the OpenROAD flow on the four slices (sky130hd,
slow and fast Liberty with a 5% derate), which the table below gives. The
comparator's arrival in the flow's constraints is 100 ns after the falling
edge, set from the decision bench (datasheet, Section 4.3), and the path
from the comparator is now the worst setup path.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Worst setup slack, slow and fast corners (ns) | 5.33 | at least 0 | flow |
| Worst hold slack, slow and fast corners (ns) | 0.104 | at least 0 | flow |
| Routing, DRC and antenna violations | 0 | 0 | flow |
| Self-checking bench failures, four slices | 0 | 0 | logic |
| Unknown outputs after reset, RTL and gates | 0 | 0 | logic |

A half-step plate on Y joins polarity P's comparisons, so the search ends
at the code nearest the balance rather than at its ceiling. Every nominal
run ends calibration at trim code 7 for balances of 7.03 to 7.43 on the
extracted core, and every nominal carry lies within -0.20 to +0.03 LSB
(+0.33 at tt before the plate, when the search ended at code 8). Every
seeded run ends at code 7 or 8. Its worst carries (+0.42 LSB at ss) come
from the upper units' mismatch at the 1024 carry.

The array's own figures come from its block bench (`make sim-core
CORNER=...`, nominal), run on 2026-12-23 on the extracted core with the
half-step plate. The schematic rows are from the runs of 2026-12-22 with
`--schematic` (bridge 7.56 um, no wiring, no plate). The calibration
coupling error comes from the core's own configuration (datasheet,
Section 5).

| Figure | tt | ss | ff |
|---|---|---|---|
| Balance trim code, extracted core | 7.23 | 7.03 | 7.43 |
| Shift of polarity P's crossing by the half-step plate (codes) | 0.50 | 0.50 | 0.52 |
| Trim step, extracted core (LSB) | 0.458 | 0.463 | 0.446 |
| Balance trim code, schematic | 6.36 | 6.28 | 6.41 |
| Balance trim code, schematic, first cut | 7.50 | 7.69 | 7.23 |
| Calibration coupling error, extracted core (LSB) | 0.0023 | | |

The model's rows come from the model bench, and its agreement with the
transistors from the agreement bench (datasheet, Section 7.4), in the same
clean-clone sign-off run. Each run measures its own block benches on the
extracted core at its corner and seed; the comparator is its schematic. The
figures are the model's, except the agreement gap, which sets the model
against one ngspice run of the channel with the extracted core. The seeded
ranges cover ten seeds for the model and three for the agreement at each
corner.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| INL over all 2048 codes after trim, nominal (LSB) | +0.12 | +0.09 | -0.16 | within +/-2 | model |
| DNL at every code after trim, nominal (LSB) | -0.13 | -0.11 | -0.18 | within +/-0.5 (stretch) | model |
| INL over all 2048 codes after trim, ten seeds (LSB) | -0.30 to +0.23 | -0.21 to +0.29 | -0.33 to +0.25 | within +/-2 | model |
| DNL at every code after trim, ten seeds (LSB) | -0.40 to +0.18 | -0.33 to +0.24 | -0.47 to -0.17 | within +/-0.5 (stretch) | model |
| Carry DNL before trim, ten seeds (LSB) | -4.58 to -3.99 | -4.46 to -3.88 | -4.71 to -4.12 | | model |
| Balance trim code, ten seeds | 7.04 to 7.25 | 6.90 to 7.09 | 7.19 to 7.41 | | model |
| Final trim code of the model's search, ten seeds | 7 | 7 | 7 | | model |
| Residual, final code less balance, ten seeds (steps) | -0.25 to -0.04 | -0.09 to +0.10 | -0.41 to -0.19 | | model |
| Trim step, ten seeds (LSB) | 0.443 to 0.453 | 0.453 to 0.478 | 0.433 to 0.440 | | model |
| Agreement gap, three seeds (LSB) | 0.013 to 0.058 | 0.037 to 0.054 | 0.045 to 0.228 | at most 0.5 | agreement |
| Agreement gap, nominal, with the calibration (LSB) | 0.020 | 0.082 | 0.157 | at most 0.5 | agreement |
| Final trim code, channel / model, nominal | 7 / 7 | 7 / 7 | 7 / 7 | | agreement |
| Balance trim code from the forced carries, nominal | 7.24 | 7.08 | 7.43 | | agreement |

The DNL at every code meets its stretch limit at all 30 seeds, which it
missed at 5 of them (-0.63 to +0.60 LSB) while the search took the ceiling
(design failures, Section 2). Every seed's balance lies between 6.90 and
7.41, below the rounding point at 7.5, so every seed ends at code 7 and
its residual is the balance's distance above 7, -0.41 to +0.10 step (-0.18
to +0.05 LSB). Over a uniform balance the search with the plate gives a
residual of mean zero, 0.32 step rms and within +/-0.75 step, which the
model's tests show. Before trim every carry is about -4.2 LSB, which is
what the oversized bridge gives at trim code 0.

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
OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), Python 3,
GNU make, and the sky130A PDK under `$PDK_ROOT`. The tests need pytest:
where python3 lacks it, as a distribution's externally managed Python does,
`make test` runs them in a virtual environment under `build/venv` that adds
pytest alone (on Debian this needs the python3-venv package, which `.ci/run`
installs). `make plots` also needs matplotlib, which CI does not use.
Sign-off is by `signoff`, which must be installed; it judges the benches and
the drawn core against the specification's limits, and only a run whose
last line reads `SIGNOFF PASS` is signed off.

CI (`.ci/run`) installs what it needs, runs `make`, `make test`, prints
`signoff/pending` and runs `signoff run` on every configuration in `signoff/`,
the two configurations side by side. On a clean clone with 8 cores and an
empty HOME it took 1408 s on 2026-12-23 (the time that `.ci/run` prints),
ending in SIGNOFF PASS for both configurations, and the figures of Section 2
come from that run. The three clean-clone runs before the half-step plate
and the decision bench took 1949, 1783 and 1843 s.

## 5 Datasheet

The padtrim datasheet (`doc/datasheet.rst`) gives the ports, normal
operation, calibration with its timing, refresh with its excursion and
interval, test mode, the electrical characteristics at tt, ss and ff, the
layout, the tester's procedure and the verification: the benches and
planted faults, the simulation time, the range crossings, and the model and
its agreement with the transistors. Design failures and their fixes are
kept in `doc/failures.rst`, and the findings of the design reviews with the
test or run that covers each in `doc/design_review.rst`.
