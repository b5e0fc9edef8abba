padtrim comparator memory: held value after decisions either side of the trip point

* ============================================================================
* memory.sp    comparator memory with BUS driven as in calibration
* ============================================================================

.include circuit/padtrim_buffer.spice
.include circuit/padtrim_busswitch.spice
.include circuit/padtrim_comparator.spice
.include bench/supplies.inc

* Newton at the channel's reltol. The decisions are also made at the
* channel's step control (trtol 70), under which the first cut could not
* resolve 0.1 mV about its trip point; the held values come from runs at the
* default trtol, since trtol 70 alone leaves up to 50 uV on the floating
* hold node.
.options gmin=1e-15 reltol=1e-5

.param test_mv    = 0
.param plate_gain = 0.30

* ----------------------------------------------------------------------------
* Sequencer events at 4 MHz
* ----------------------------------------------------------------------------

* Comparison k starts at 2 us + k 750 ns, cycle 0 rise: X reset for half a
* cycle, then track for half a cycle, plates at cycle 1 fall, strobe from
* cycle 2 fall to the next cycle 0 fall. Comparison 0 decides 10 mV from
* the threshold, comparison 1 is under test, comparison 2 only tracks.
VRSTX   rstx_src   0      pwl(0 0 1u {vdd} 2.125u {vdd} 2.126u 0
+                             2.75u 0 2.751u {vdd} 2.875u {vdd} 2.876u 0
+                             3.5u 0 3.501u {vdd} 3.625u {vdd} 3.626u 0)
RRSTX   rstx_src   rstx   50
VTRACK  track_src  0      pulse(0 {vdd} 2.125u 1n 1n 124n 750n)
RTRACK  track_src  track  50
VSTROBE strobe_src 0      pulse(0 {vdd} 2.625u 1n 1n 249n 750n)
RSTROBE strobe_src strobe 50

* Plate of the stepped unit, in mV at BUS through plate_gain
VPLATE  plate_src  0      pwl(0 0.2 2.375u 0.2 2.376u {0.2 + 10m / plate_gain}
+                             3.125u {0.2 + 10m / plate_gain}
+                             3.126u {0.2 + (10 + test_mv) * 1m / plate_gain})
RPLATE  plate_src  plate  1k

* ----------------------------------------------------------------------------
* Array top plate X during calibration
* ----------------------------------------------------------------------------

* about 0.6 pF with the upper bits floating, one unit of it stepped
XCX     x          0      sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCS     x          plate  sky130_fd_pr__cap_mim_m3_1 w=7  l=7
* reset to VREFN, the core's long device
XRSTX   x          rstx   vrefn  0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWX     x          0      15f

* ----------------------------------------------------------------------------
* Buffer, bias line, bus and comparator
* ----------------------------------------------------------------------------

XBUF    vdd 0 ibias x out fb padtrim_buffer
COUT    out        0      5p
CWOUT   out        0      30f
CWFB    fb         0      10f

* channel 0 selected, the test switch and channels 1 to 3 off
XSEL    vdd 0 out bus vdd padtrim_busswitch
XTEST   vdd 0 bus atest 0 padtrim_busswitch
CATEST  atest      0      2p
XBUS1   vdd 0 vrefp bus 0 padtrim_busswitch
XBUS2   vdd 0 vrefp bus 0 padtrim_busswitch
XBUS3   vdd 0 vrefp bus 0 padtrim_busswitch
CWBUS   bus        0      100f

XCOMP   vdd 0 bus track strobe comp padtrim_comparator
CWCOMP  comp       0      5f
XLOAD   comp 0 0 vdd vdd comp_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(bus) v(xcomp.hold) v(comp)

* Each try is a fresh run from the supply ramp, so every decision under test
* follows the same history. The run keeps its mismatch draw across
* alterparam and reset. Decisions are read at the run's end, where the
* output latch still holds them.
let tries = 9
let lo    = -4
let hi    = 4

* Trip point by bisection of the test step, at the channel's step control.
* reset restores the deck's options, so trtol is set after each reset.
let k = 0
while k lt tries
  let mid = (lo + hi) / 2
  alterparam test_mv = $&mid
  reset
  option trtol=70
  tran 0.1n 3.55u 0 1n
  let half = v(vdd)[length(vdd) - 1] / 2
  if v(comp)[length(comp) - 1] gt half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip_mv    = (lo + hi) / 2
let bracket_mv = hi - lo
echo "trip_mv = $&trip_mv"
echo "bracket_mv = $&bracket_mv"

* Decisions 0.1 mV above and below it at the same step control
let k = 0
while k lt 2
  let test = trip_mv + 0.1 * (1 - 2 * k)
  alterparam test_mv = $&test
  reset
  option trtol=70
  tran 0.1n 3.55u 0 1n
  let decision = v(comp)[length(comp) - 1]
  if k eq 0
    echo "above_decision_channel_v = $&decision"
  else
    echo "below_decision_channel_v = $&decision"
  end
  destroy all
  let k = k + 1
end

* The same two decisions at the default step control, each followed by the
* held value of the next comparison at its track's opening
let test = trip_mv + 0.1
alterparam test_mv = $&test
reset
option trtol=7
tran 0.1n 3.9u 0 1n
let vdd_v = v(vdd)[length(vdd) - 1]
echo "vdd_v = $&vdd_v"
meas tran above_decision_v find v(comp)       at=3.5u
meas tran above_bus_start  find v(bus)        at=3.12u
meas tran above_bus_end    find v(bus)        at=3.37u
meas tran above_held       find v(xcomp.hold) at=3.85u
destroy all

let test = trip_mv - 0.1
alterparam test_mv = $&test
reset
option trtol=7
tran 0.1n 3.9u 0 1n
meas tran below_decision_v find v(comp)       at=3.5u
meas tran below_bus_start  find v(bus)        at=3.12u
meas tran below_bus_end    find v(bus)        at=3.37u
meas tran below_held       find v(xcomp.hold) at=3.85u
.endc

.end
