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

Every figure below is from the schematic netlists, since no block is drawn
yet. They come from the whole sign-off run (`signoff run
signoff/padtrim.toml`, as `.ci/run` calls it) on a clean clone on 2026-12-21;
the nominal runs have no mismatch and the seeded ranges cover signoff's five
fixed mismatch samples at each corner. Rows that are not met or not built are
listed in `signoff/pending`.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Carry DNL after trim, nominal, worst of six (LSB) | +0.26 | +0.16 | +0.39 | within +/-1 | channel |
| Carry DNL after trim, five seeds (LSB) | +0.11 to +0.39 | +0.02 to +0.29 | -0.19 to +0.52 | within +/-1 | channel |
| Endpoint INL at the measured codes, nominal (LSB) | -0.33 | -0.20 | -0.48 | within +/-2 | channel |
| Calibration of channel 0 from RST_N, nominal (cycles) | 61.8 | 61.8 | 61.8 | at most 128 | channel |
| Calibration, five seeds (cycles) | 61.8 | 61.8 to 67.8 | 61.8 | at most 128 | channel |
| Final trim code, nominal and seeds | 8 | 8 | 7 or 8 | 1 to 14 | channel |
| Span at OUT, nominal (V) | 0.768 | 0.771 | 0.764 | | channel |
| LSB at OUT, nominal (uV) | 375.2 | 376.8 | 373.3 | | channel |
| Full-scale settling into 5 pF, up / down (ns) | 360 / 270 | 370 / 330 | 320 / 220 | at most 1000 | step |
| Buffer phase margin, 5 pF (deg) | 85.3 | 92.7 | 76.5 | at least 55 | loop |
| Buffer input range for X (V) | 0.058 to 0.810 | 0.055 to 0.723 | 0.125 to 0.892 | 0.17 to 0.62 | loop |
| Hold droop over 100 us (LSB) | | | 0.056 | below 1 | droop |
| Power at 1 MS/s, logic as transistors (uW) | 106.7 | | | at most 400 | power |
| Comparator noise at X, estimate from .noise (uV rms) | 32.2 | 26.0 | 43.1 | at most 48.8 | noise |
| Output noise 10 Hz to 1 MHz, estimate from .noise (uV rms) | 140.8 | 136.8 | 149.4 | below 150 (stretch) | noise |

The array's own figures come from its block bench (`core`), run at each
corner while it was designed.

| Figure | tt | ss | ff |
|---|---|---|---|
| Balance trim code | 7.50 | 7.69 | 7.23 |
| Trim step (LSB) | 0.478 | 0.484 | 0.470 |
| Worst bit-weight error without mismatch | -0.09% | -0.02% | -0.14% |
| Leakage of X / Y at the hold (pA) | about 0 / 0 | about 0 / 0 | -0.53 / -2.67 |

The model rows (INL over all codes, DNL at every code, agreement with the
transistors) and the logic's flow rows are not built yet.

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
at 85 C to stay within 1 LSB. On the schematic the droop bench measures
0.056 LSB in 100 us at ff, and a refresh of code 1500 at ff moves the output by 0.006 LSB
(`make refresh-run`, kept in `runs/refresh_ff.txt`).

### 4.4 Test mode

With TEST high the trim code of channel ADDR (taken when TEST rises) is
TRIM_FORCE, the stored trim codes and the search are frozen, BUS carries that
channel's output to ATEST, and code writes still reach the plates. While
TEST_CMP is also high the sequencer repeats both polarities on that channel at
the forced code and COMP_OUT shows each decision. Every change of a channel's
trim code, and the end of a comparison run, goes through the final reset and a
reload. A calibration interrupted by TEST restarts when TEST falls.

## 5 Getting started

Two commands do everything on a fresh machine with the tools of Section 6:

    make sim-channel      # build the logic and run the channel at typical
    make test             # build and run the project's tests

`make sim-BENCH CORNER=ss` runs any other bench at one corner, and
`make logic-bench` runs the logic's own bench.

## 6 Tools

Required: ngspice 45 with the XSPICE code models and ivlng, yosys with
read_slang, Icarus Verilog, Python 3 with pytest, GNU make, and the sky130A
PDK under `$PDK_ROOT`. Sign-off is by `signoff`, which must be installed; it
judges the benches against the specification's limits, and only a run whose
last line reads `SIGNOFF PASS` is signed off.

CI (`.ci/run`) installs what it needs, runs `make`, `make test`, prints
`signoff/pending` and runs `signoff run` on every configuration in `signoff/`.
On a clean clone with 8 cores it took 3954 s (66 minutes) on 2026-12-21,
ending in SIGNOFF OPEN with every failing item on the pending list. That is
over the 30-minute aim: the 18 channel runs (three corners, each nominal and
five seeds) take about 20 minutes of CPU each, and the droop and power runs
about 25. On a machine with two cores it would exceed CI's two hours.

## 7 Verification

The logic runs in two views. The logic bench and its reset test run the RTL
and the gate netlist in Icarus. In ngspice the power bench runs the gate
netlist as transistors, while the channel, step, droop, refresh and late_ibias
benches run the same
gate netlist event-driven in Icarus through d_cosim, with a kit buffer at
transistor level on every port; the transistor view of the logic takes over
30 minutes of CPU for the 45 us channel run. The analog blocks are transistors
and kit devices in every bench.

| Bench | What it does |
|---|---|
| channel | Supply ramp, reset, calibration, then codes 0, 2047 and both sides of the six upper-bit carries |
| step | Full-scale steps up and down after calibration |
| loop | Buffer loop gain with 5 pF, and a DC sweep of the input range |
| droop | Trim forced from reset, endpoints, then a code of 2000 held 100 us |
| power | Full-scale writes at 1 MS/s with the logic as transistors |
| noise | Comparator and buffer noise from .noise |
| logic | Self-checking bench of four slices, and reset tests of RTL and gates |
| refresh | Trim forced from reset, code 1500 held, then refreshed (`make refresh-run`, recorded in `runs/`) |
| late_ibias | Start-up with IBIAS 9 us after RST_N (`make late-ibias`, recorded in `runs/`) |
| core, comparator | Block benches used while designing, with no row of their own |
