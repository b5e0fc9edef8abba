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
2026-12-23. The core is simulated from its drawn layout (capacitance
extracted by signoff), and every other block from its schematic. Nominal runs
have no mismatch, and the seeded ranges cover signoff's five fixed mismatch
samples at each corner. Rows that are not met or not built yet are listed in
`signoff/pending`.

The rows marked "first-cut comparator" repeat the clean-clone run of
2026-12-22 on the same extracted core, before the comparator's first stage
was stopped at a ramp level (Section 4.2), so that the change can be read.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Carry DNL after trim, nominal, worst of six (LSB) | +0.33 | -0.09 | +0.23 | within +/-1 | channel |
| same, first-cut comparator | +0.33 | +0.41 | -0.27 | | channel |
| Carry DNL after trim, five seeds (LSB) | -0.29 to +0.43 | -0.34 to +0.47 | -0.08 to +0.38 | within +/-1 | channel |
| same, first-cut comparator | -0.33 to +0.48 | -0.28 to +0.52 | -0.94 to +0.38 | | channel |
| Endpoint INL at the measured codes, nominal (LSB) | -0.29 | +0.12 | -0.20 | within +/-2 | channel |
| Calibration of channel 0 from RST_N, nominal (cycles) | 61.8 | 61.8 | 61.8 | at most 128 | channel |
| Calibration, five seeds (cycles) | 61.8 to 67.8 | 61.8 to 67.8 | 61.8 to 73.8 | at most 128 | channel |
| Final trim code, nominal | 8 | 7 | 8 | 1 to 14 | channel |
| Final trim code, five seeds | 7 or 8 | 7 or 8 | 8 | 1 to 14 | channel |
| same, first-cut comparator | 7 or 8 | 7 or 8 | 6 to 8 | | channel |
| Span at OUT, nominal (V) | 0.7836 | 0.7851 | 0.7819 | | channel |
| LSB at OUT, nominal (uV) | 382.8 | 383.5 | 382.0 | | channel |
| Full-scale settling into 5 pF, up / down (ns) | 360 / 260 | 380 / 320 | 300 / 200 | at most 1000 | step |
| Buffer phase margin, 5 pF (deg) | 78.5 | 86.0 | 69.8 | at least 55 | loop |
| Buffer input range for X (V) | 0.054 to 0.810 | 0.051 to 0.723 | 0.092 to 0.892 | 0.17 to 0.62 | loop |
| Buffer input floor at ff, 85 C, 1.62 V (V) | | | 0.147 | at most 0.17 | loop |
| Hold droop over 100 us (LSB) | | | 0.052 | below 1 | droop |
| Power at 1 MS/s, logic as transistors (uW) | 107.5 | | | at most 400 | power |
| Comparator noise at X, estimate from .noise (uV rms) | 32.2 | 26.0 | 42.9 | at most 48.8 | noise |
| Comparator memory, held value after decisions 0.1 mV either side of the trip point (mV) | 0.0007 | 0.0009 | 0.0004 | at most 0.1 | memory |
| Decisions 0.1 mV either side of the trip point that missed, of four | 0 | 0 | 0 | 0 | memory |
| Output noise 10 Hz to 1 MHz, estimate from .noise (uV rms) | 126.5 | 122.7 | 134.9 | below 150 (stretch) | noise |

Every seeded run ends calibration within one code of the core's balance
code and every carry lies within +/-0.47 LSB. With the first-cut comparator,
seed 3 at ff ended at trim code 6 with carries down to -0.94 LSB, because a
slow decision lifted the comparator's hold node and spoilt the comparison
after it (design review C1, and the design failures). The ss nominal run now
ends at trim code 7, which the first-cut run reached only with ngspice's
default matrix solver: one of its comparisons lies within the solvers'
difference of the comparator's threshold, so either code is what the search
gives there.

The array's own figures come from its block bench (`make sim-core
CORNER=...`, nominal), run on 2026-12-22 on the extracted core and, with
`--schematic`, on today's schematic (bridge 7.56 um, no wiring). The
calibration coupling error comes from the core's own configuration (Section
5).

| Figure | tt | ss | ff |
|---|---|---|---|
| Balance trim code, extracted core | 7.38 | 7.16 | 7.60 |
| Balance trim code, schematic | 6.36 | 6.28 | 6.41 |
| Balance trim code, schematic, first cut | 7.50 | 7.69 | 7.23 |
| Trim step, extracted core (LSB) | 0.457 | 0.463 | 0.444 |
| Calibration coupling error, extracted core (LSB) | 0.0023 | | |

The model's rows come from the model bench, and its agreement with the
transistors from the agreement bench (Section 8.3), in the same clean-clone
sign-off run. Each run measures its own block benches on the extracted core
at its corner and seed; the comparator is its schematic. The figures are the
model's, except the agreement gap, which sets the model against one ngspice
run of the channel with the extracted core. The seeded ranges cover ten
seeds for the model and three for the agreement at each corner.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| INL over all 2048 codes after trim, nominal (LSB) | -0.32 | +0.10 | +0.27 | within +/-2 | model |
| DNL at every code after trim, nominal (LSB) | +0.33 | -0.11 | +0.25 | within +/-0.5 (stretch) | model |
| INL over all 2048 codes after trim, ten seeds (LSB) | -0.41 to +0.37 | -0.46 to +0.29 | -0.36 to +0.37 | within +/-2 | model |
| DNL at every code after trim, ten seeds (LSB) | -0.55 to +0.58 | -0.48 to +0.60 | -0.63 to +0.50 | within +/-0.5 (stretch) | model |
| same, seeds outside +/-0.5 | 3 of 10 | 1 of 10 | 1 of 10 | | model |
| Carry DNL before trim, ten seeds (LSB) | -4.73 to -4.33 | -4.61 to -4.20 | -4.88 to -4.48 | | model |
| Balance trim code, ten seeds | 7.23 to 7.32 | 7.05 to 7.14 | 7.40 to 7.49 | | model |
| Final trim code of the model's search, ten seeds | 7 or 8 | 7 or 8 | 7 or 8 | | model |
| Trim step, ten seeds (LSB) | 0.444 to 0.453 | 0.453 to 0.458 | 0.432 to 0.439 | | model |
| Agreement gap, three seeds (LSB) | 0.018 to 0.054 | 0.070 to 0.093 | 0.052 to 0.141 | at most 0.5 | agreement |
| Agreement gap, nominal, with the calibration (LSB) | 0.019 | 0.455 | 0.060 | at most 0.5 | agreement |
| same, forced-code carries alone (LSB) | 0.019 | 0.120 | 0.060 | | agreement |
| Final trim code, channel / model, nominal | 8 / 8 | 7 / 8 | 8 / 8 | | agreement |
| Balance trim code from the forced carries, nominal | 7.37 | 7.20 | 7.58 | | agreement |

The DNL at every code is a stretch row and misses at 5 of the 30 seeds; it
stands in `signoff/pending`. At ss the nominal channel ends calibration at
trim code 7 and the model's search at 8, one code apart, which the
agreement row takes as one trim step (0.455 LSB) and passes. The channel's
code 7 at ss is the one that the note below the first table explains. After
trim the carries lie within half a trim
step (0.23 LSB) of zero before the mismatch of the upper units, and that
mismatch takes the worst carry of some seeds past 0.5 LSB. Before trim every
carry is about -4.3 LSB, which is what the oversized bridge gives at trim
code 0.

## 3 Ports

The ports of padtrim_top are listed below. Digital inputs are sampled at the
rising edge of CLK.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| VREFP, VREFN | input | 0.6 V and 0.2 V, each through 50 Ohm with 1 nF at the pin |
| IBIAS | input | 5 uA into the pin |
| CLK | input | 4 MHz |
| RST_N | input | Asynchronous reset, low active; starts calibration of the group when it rises |
| CODE[10:0], ADDR[1:0], WE | input | Code write to channel ADDR |
| REFRESH | input | With ADDR, resets the channel's top plates and reloads its code |
| TEST, TRIM_FORCE[3:0] | input | Test mode: forced trim code on channel ADDR, BUS to ATEST |
| TEST_CMP | input | In test mode, runs repeated comparisons on the test channel |
| OUT | output | About 0.4 V to 1.17 V into the 5 pF bias line |
| ATEST | output | BUS in test mode |
| DONE, CAL_FAIL, COMP_OUT | output | Every channel calibrated, some channel failed, last comparator decision |

## 4 Operation

### 4.1 Normal operation

After calibration each channel's top plates are reset once with every bottom
plate at VREFN, X to VREFN and Y to VREFP, and the stored code is loaded. A
write then moves only bottom plates, so an update is a charge redistribution
with no reset glitch on the bias line. A write reaches the plates at the rising
edge that takes it; a channel written every fourth cycle runs at 1 MS/s. Writes
in the two cycles after RST_N rises are lost to the reset synchroniser, and
writes during calibration are stored and applied after it.

The span as built is about 0.77 V rather than 0.8 V, because the top-plate
parasitic on X attenuates the array by about 3%. Benches take the LSB from the
measured endpoints.

### 4.2 Calibration

Channels calibrate one after another. A channel takes one start cycle, six
cycles for each trim code visited and four cycles for its final reset, so at
most 101 cycles from its own start; the group takes at most four times that.
Code 0 is a self-test where both polarities must vote, otherwise the search
restarts, at most three times, and then CAL_FAIL rises. A final code of 0 or 15
also raises CAL_FAIL.

Each comparison starts from the same comparator state whatever the last
decision was. The first stage integrates onto two ramp capacitors until
either ramp reaches a fixed level, between 0.65 V and 0.7 V at every corner,
and not until the latch has decided. The ramps are then frozen for the
latch, and clamp cascodes hold the input pair at its tracking point, so the
hold node never sees how fast or which way the latch resolved. The memory
bench measures what is left: the held value at the next track's opening
after decisions 0.1 mV above and below the trip point differs by at most
0.0009 mV at the three corners (row comparator_memory, at most 0.1 mV, in
the clean-clone sign-off run of 2026-12-23, schematic), and at most
0.0021 mV over ten mismatch samples a corner (`make memory-seeds`, kept in
`runs/memory_seeds.txt`).

| Time in a polarity | Event |
|---|---|
| cycle 0 rise | Decision of the last comparison taken; X reset closes; before polarity P the trim code steps |
| cycle 0 fall | X reset opens, comparator track closes |
| cycle 1 rise | Track opens |
| cycle 1 fall | Bottom plates to the end state |
| cycle 2 fall | Comparator strobe |

### 4.3 Refresh

Charge leaks from the floating top plates. A refresh (REFRESH high for one
cycle with ADDR) repeats the final reset and reloads the stored code in four
cycles, without recalibration. At the budgeted X leakage of 6.5 pA the output
moves 0.5 LSB in 100 us, so a channel must be refreshed at least every 200 us
at 85 C to stay within 1 LSB. With the extracted core the droop bench
measures 0.052 LSB in 100 us at ff (clean-clone sign-off run of 2026-12-22).
On the schematic core a refresh of code 1500 at ff moved the output by
0.006 LSB (`make refresh-run`, kept in `runs/refresh_ff.txt`).

### 4.4 Test mode

With TEST high the trim code of channel ADDR (taken when TEST rises) is
TRIM_FORCE, the stored trim codes and the search are frozen, BUS carries that
channel's output to ATEST, and code writes still reach the plates. While
TEST_CMP is also high the sequencer repeats both polarities on that channel at
the forced code and COMP_OUT shows each decision. Every change of a channel's
trim code, and the end of a comparison run, goes through the final reset and a
reload. A calibration interrupted by TEST restarts when TEST falls.

## 5 Layout

The core (array, switch row and top-plate resets) is drawn by coordinates in
one Magic script, `layout/padtrim_core.tcl`, with the kit's device
generators; `make layout` writes `build/layout/padtrim_core.gds` in about
3 s, and `make layout-png` draws the picture below
(`doc/padtrim_core_layout.png`, generated by `scripts/layout_png.py`).
The buffer, comparator, bus switches and logic are not drawn yet, so their
benches use their schematics.

![Drawn core](doc/padtrim_core_layout.png)

- Unit MIMs on one pitch. Bits 6 to 10 in common centroid about the upper
  block's centre (left); bit 5, the lower bits, the termination and the
  bridge as a second common-centroid group, with the trim plates beside it
  (right), the trim column at the far right; a ring of grounded dummies
  around each group.
- X and Y straps on met4; every unit has one identical top-plate tab, so
  each bit sees the same wiring per unit. The calibration coupling row below
  measures what the routes still couple into the floating upper plates.
- The switch row below the array holds both resets, with a VSS cell between
  the two groups' switches. Every device is one of the specification's
  (nfet_01v8, pfet_01v8, pfet_01v8_lvt and the MIM); no kit standard cell is
  used.
- Every port and the inner nets b0 to b10, bt and tc0 to tc3 are labelled on
  metal in the top cell.

The core's own configuration, `signoff/padtrim_core.toml`, judges the
layout: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match of 537 devices and 26 ports against
`circuit/padtrim_core.spice`, and the calibration coupling error of 0.0023 LSB
(at most 0.1), in the clean-clone sign-off run of 2026-12-22. The core is
201.4 um by 158.7 um, 0.032 mm2 (signoff's figure, 31,962 um2). A planted
fault, `tests/faults/missing_top_plate_via.patch`, leaves the top plates of
one upper column without their via to the X row, and LVS catches it.

## 6 Getting started

Two commands do everything on a fresh machine with the tools of Section 7:

    make sim-channel      # build the logic and run the channel at typical
    make test             # build and run the project's tests

`make sim-BENCH CORNER=ss` runs any other bench at one corner, and
`make logic-bench` runs the logic's own bench.

## 7 Tools

Required: ngspice 45 with the XSPICE code models and ivlng, yosys with
read_slang, Icarus Verilog, Magic, Netgen and KLayout with its Python module
(for the drawn core's extraction, LVS, DRC and picture), Python 3 with pytest,
GNU make, and the sky130A PDK under `$PDK_ROOT`. Sign-off is by `signoff`,
which must be installed; it judges the benches and the drawn core against the
specification's limits, and only a run whose last line reads `SIGNOFF PASS`
is signed off.

CI (`.ci/run`) installs what it needs, runs `make`, `make test`, prints
`signoff/pending` and runs `signoff run` on every configuration in `signoff/`,
the two configurations side by side. On a clean clone with 8 cores and an
empty HOME it took 1929 s on 2026-12-23 (the time that `.ci/run` prints),
ending in SIGNOFF OPEN for `signoff/padtrim.toml`, with every failing item on
the pending list, and SIGNOFF PASS for `signoff/padtrim_core.toml`.

## 8 Verification

The logic runs in two views. The logic bench and its reset test run the RTL
and the gate netlist in Icarus. In ngspice the power bench runs the gate
netlist as transistors, while the channel, step, droop, agreement, refresh
and late_ibias benches run the same gate netlist event-driven in Icarus
through d_cosim, with a kit buffer at transistor level on every port; the
transistor view of the logic takes over 30 minutes of CPU for the 45 us
channel run. The analog blocks are transistors and kit devices in every
bench.

| Bench | What it does |
|---|---|
| channel | Supply ramp, reset, calibration, then codes 0, 2047 and both sides of the six upper-bit carries |
| step | Full-scale steps up and down after calibration |
| loop | Buffer loop gain with 5 pF, and a DC sweep of the input range |
| droop | Trim forced from reset, endpoints, then a code of 2000 held 100 us |
| power | Full-scale writes at 1 MS/s with the logic as transistors |
| noise | Comparator and buffer noise from .noise |
| memory | Comparator behind the buffer, bus switch and switch loads as in calibration; trip point by bisection, then the held value after decisions 0.1 mV either side of it |
| logic | Self-checking bench of four slices, and reset tests of RTL and gates |
| refresh | Trim forced from reset, code 1500 held, then refreshed (`make refresh-run`, recorded in `runs/`) |
| late_ibias | Start-up with IBIAS 9 us after RST_N (`make late-ibias`, recorded in `runs/`) |
| busswitch | On-resistance of the bus switch over the output range, and its off leakage |
| model | Block decks of the array, the comparator's offset and its noise at the run's corner and seed, then the model (Section 8.3) |
| agreement | The same block decks and one channel run with the trim forced through TEST; the nominal run also calibrates (Section 8.3) |
| core, comparator | Block benches used while designing, with no row of their own |
| coupling | Calibration coupling error of the extracted core (core's configuration) |

Each planted fault in `tests/faults/` is a patch that signoff applies to a
copy of the project, and the row it names must then fail.

| Fault | What it plants | Row that fails |
|---|---|---|
| miller_to_ground | Miller capacitor of the buffer returned to VSS | phase_margin |
| vote_sense | Polarity vote counted with the wrong sense | logic_bench |
| comparator_no_stop | Stop detector of the comparator tied off, so the first stage integrates to the end of the strobe | comparator_resolution |
| missing_top_plate_via | Top plates of one upper column without their via to X | lvs of the core's configuration |
| lower_bits_swapped | Bits 0 and 3 swapped at their switches, in the core's schematic and in the layout script, so that LVS still matches and the extracted core carries the swap | inl_model |

The comparator_no_stop fault leaves comparator_memory without a value at tt
and ff rather than over its limit, and signoff counts a row without a value
as an error, not as a caught fault, so the fault names comparator_resolution,
which the same memory bench prints.

### 8.1 Simulation time

CI runs both configurations side by side on 8 cores. signoff starts the runs
of `signoff/padtrim.toml` in the order of the rows, eight at a time: the
locked rows first (the logic, droop and power, then the 18 channel runs, the
step, loop and noise runs, the agreement's seeded runs and the model's
seeded runs), then the configuration's own rows (the nominal agreement and
model runs, the buffer's low-supply crossing and the memory runs), and last
the planted faults. The table gives the CPU time of one `signoff sim
signoff/padtrim.toml BENCH --corner tt --samples 0` run alone on the 8-core
machine (the command's user time, which also holds signoff's set-up and,
for the channel benches, the core's extraction), measured on 2026-12-22 and,
for the memory, model and agreement benches, on 2026-12-23. The model and
agreement benches run their block decks side by side, so their CPU time
exceeds their wall time alone (15 s for the model, 227 s for the nominal
agreement). The last column gives the wall time of each run inside the
1929 s clean-clone CI run of 2026-12-23, among up to eight at a time, from
signoff's run folders (first to last file of each run folder). The budgets
are those of the padtrim architecture, Section 5.1.

| Bench | Runs in CI | Alone (CPU s) | Budget (CPU min) | In CI (s each) |
|---|---|---|---|---|
| channel | 18 | 205 | 4 | 296 to 405 |
| step | 3 | 178 | 3 | 290 to 321 |
| droop | 1 | 232 | 10 | 497 |
| power | 1 | 108 | 8 | 141 |
| loop | 4, and 3 for its fault | 8 | 1 | 1 to 5 |
| noise | 3 | 8 | 1 | 7 to 9 |
| memory | 3, and 3 for its fault | 34 | 1 | 37 to 40, fault 70 in all |
| model | 33, and 30 for its fault | 31 | 1 | 23 to 66, fault 12 to 22 |
| agreement, seeded | 9 | 96 | 3 | 129 to 211 |
| agreement, nominal | 3 | 260 | 5.5 | 313 to 333 |

The machine's speed varied during the day. Earlier runs alone of the same
benches took 57 CPU s for the model and 426 for the nominal agreement, which
is over its budget of 330; the nominal agreement's channel deck, run alone
with ngspice, took 386 s then and 232 s later. That deck takes 36,000 Newton
iterations for the forced levels to 23.5 us and 60,000 for the calibration
that follows (15.4 us to DONE). In CI the runs of `signoff/padtrim.toml` took 11,974 s
together, 200 minutes. The channel runs ended at 1013 s, the seeded
agreement runs at 1264 s, the seeded model runs at 1385 s, and the nominal
agreement runs, which start among the configuration's own rows, set the end
of the spec runs at 1658 s. The fault runs start only after every spec run.
The inl_model fault rebuilds and extracts the layout and reruns its 30 model
runs two at a time, which took 265 s, so the configuration ended at 1923 s
and CI at 1929 s, over the 30-minute aim and within 45 minutes; the excess
stands as ci_time in `signoff/pending`. The settings behind each bench's
time are given in its deck: Newton at reltol 1e-5 and KLU in the channel,
step, droop and agreement benches, reltol 1e-3 in the power bench, steps of
at most 0.5 ns in the noise bench's timing run, and the nine bisection runs
of the memory and offset decks.

### 8.2 Range crossings

`make crossings` runs each block's shortest bench (core, loop, noise,
memory, busswitch) once, outside CI, at seven crossings of process, supply,
temperature and passives, and writes `runs/crossings.txt` (generated, and it
says so). Every row holds at all seven; the core bench ran on the extracted
core, the others on their schematics. The one
crossing where a block fell short, the buffer's input floor at ff, 85 C and
1.62 V, was mended (Section 2; it is among the design failures) and is kept as
the row input_floor_low_supply of the channel's configuration.

### 8.3 Model and agreement

`model/padtrim_model.py` solves the charge on X and Y for every code: each
bit of the upper array (bits 5 to 10 on X), the lower array and the
termination (on Y), the bridge, Cp,X and Cp,Y, and the trim bank on Y as a
table of what each of the 16 trim codes adds, since the trim nets couple to
one another and a code adds less than the sum of its bits (Section 4.2, and
the design failures). In calibration bits 6 to 10 float, so X holds bit 5,
the bridge, its own calibration parasitic and the charge that the moving
plates couple into the floating bits. The search runs as the logic does: at
each trim code from 0 up polarity P, then N; a vote is a low decision in P or
a high one in N; code 0 is a self-test where both must vote, with up to three
restarts; the final code is the vote count halved and saturated at 15, and 0
or 15 is a failure. Every comparison adds the comparator's offset and a
noise draw from a fixed seed; the comparator's noise figure already holds the
kT/C of its hold capacitor, and the reset of X before a comparison is held
with the level, so it cancels. After the search the kT/C of the final reset
moves every level alike, and the droop of each level over a stated hold
(100 us) follows from the leakage of X and Y to first order. The model
reports INL over all 2048 codes and DNL at every code, and the six carries,
before trim (code 0) and after it.

The model bench (`python3 -m measure.model`, `make sim-model`) runs three
block decks side by side, one ngspice process each, in its run folder, at
the run's corner and seed, with the core as extracted:

- `bench/array.sp`: one channel with DC controls, VREFP carrying 1 V of AC
  at 100 kHz and X and Y held through 1 GOhm. Each bit, the termination and
  every trim code are switched in turn; two charge probes give the
  capacitance matrix of X and Y, and from it the bridge and the two totals;
  the calibration state gives X's capacitance with bits 6 to 10 floating and
  the coupling. An operating point with X held at 0.2 V and at 0.6 V gives
  the leakage.
- `bench/offset.sp`: the comparator alone behind 5 kOhm and 100 fF on BUS
  with a kit inverter as its load, one comparison a run, bisecting the BUS
  step over +/-8 mV in nine runs to a 31 uV bracket.
- `bench/noise.sp`: the comparator's noise from .noise (an estimate, as in
  Section 2).

The agreement bench (`python3 -m measure.agreement`, `make sim-agreement`)
runs the same block decks beside one channel run (`bench/agreement.sp`) in
which TEST forces the trim code: at trim code 8 the levels of codes 0, 1, 2,
4, 8, 16 and the six carry pairs give the bit weights, then the six carry
pairs at trim codes 0 and 8. The model takes the block benches' bridge, Cp,X,
Cp,Y, trim table and coupling, with the run's own weights in place of the
unit values, and predicts the carries at both trim codes; the gap is the
largest difference from the measured carries. The nominal run
(`bench/agreement_calibrate.sp`) also predicts the carries from the block
benches' unit values alone, then lets TEST fall so that the channel
calibrates, while the model runs its search on the same parameters; the gap
is then the largest of the forced-code gaps and the difference of the two
final codes times the trim step. The seeded rows (model_agreement, three
seeds; inl_model, ten seeds) run no nominal sample, so the configuration
adds model_agreement_nominal and inl_model_nominal with the same limits, and
dnl_model_nominal as a stretch row.

`tests/test_agreement_recorded.py` feeds the agreement's computation one
recorded nominal run at tt (`tests/cases/agreement_tt/`: the block decks'
and the channel's printed values). The recorded run agrees within 0.02 LSB.
A model with the bridge 2% large gives 0.69 LSB and fails the row. A model
with Cp,Y left out gives a gap of 0.42 LSB, below the 0.5 LSB that the test
asks for, so that case stands as a listed miss (an expected failure that
does not fail CI): the extracted core's Cp,Y is 41 fF, so leaving it out
moves the carries by about 0.4 LSB only.

The planted fault `lower_bits_swapped` swaps bits 0 and 3 at their switches.
On a copy at tt it gave an INL of -7.2 LSB and a DNL of -14 LSB after trim,
and in CI it fails inl_model (Section 8).
