padtrim comparator: decision time against overdrive

* ============================================================================
* decision.sp    comparator decision time against overdrive
* ============================================================================

.include circuit/padtrim_busswitch.spice
.include circuit/padtrim_comparator.spice

* A tenth of this reltol, or steps of at most 0.25 ns, moved the trip point
* by less than its 1 uV bracket and the times by 0.01 ns at tt
.options reltol=1e-5

* Step at BUS in mV is trip_mv, plus the sweep's overdrive when sweep is 1
.param trip_mv = 0
.param sweep   = 1

* ----------------------------------------------------------------------------
* Supply and logic outputs
* ----------------------------------------------------------------------------

VVDD      vdd_src      0         pwl(0 0 200n {vdd})
RVDD      vdd_src      vdd       0.5
CVDD      vdd          0         1n

* One comparison every 750 ns from 500 ns, as the sequencer runs a polarity:
* TRACK for 125 ns, BUS steps 250 ns after TRACK rises, STROBE for 250 ns
* from 500 ns. TRACK and STROBE come through the kit's output buffer.
* Decision times start where STROBE crosses VDD/2 at the comparator. The
* logic's launch of the strobe from its falling edge is not simulated here;
* the flow's constraints add the strobe output's bound to these times.
VTRACK    track_src    0         pulse(0 {vdd} 500n 1n 1n 124n 750n)
RTRACK    track_src    track_in  50
XTRACK    track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
VSTROBE   strobe_src   0         pulse(0 {vdd} 1000n 1n 1n 249n 750n)
RSTROBE   strobe_src   strobe_in 50
XSTROBE   strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* BUS as in calibration
* ----------------------------------------------------------------------------

* The buffer's output stands as a 0.4 V source through 1 kOhm into the 5 pF
* line, which settles each step in tens of nanoseconds, long before the
* strobe. BUS then comes through the selected bus switch, loaded by the test
* switch and the other channels' switches. Each step holds until 5 ns after
* its strobe, so a decision can be timed past the read, where the channel
* would already move BUS. Comparison 0 only sets the output latch.
VBASE     bus_base     0         0.4
VSTEP     bus_src      bus_base  pwl(0 0
+ 750n    0  751n    {(trip_mv - 10) * 1m}           1255n   {(trip_mv - 10) * 1m}           1256n   0
+ 1500n   0  1501n   {(trip_mv + sweep * 10) * 1m}   2005n   {(trip_mv + sweep * 10) * 1m}   2006n   0
+ 2250n   0  2251n   {(trip_mv - sweep * 10) * 1m}   2755n   {(trip_mv - sweep * 10) * 1m}   2756n   0
+ 3000n   0  3001n   {(trip_mv + sweep * 3) * 1m}    3505n   {(trip_mv + sweep * 3) * 1m}    3506n   0
+ 3750n   0  3751n   {(trip_mv - sweep * 3) * 1m}    4255n   {(trip_mv - sweep * 3) * 1m}    4256n   0
+ 4500n   0  4501n   {(trip_mv + sweep * 1) * 1m}    5005n   {(trip_mv + sweep * 1) * 1m}    5006n   0
+ 5250n   0  5251n   {(trip_mv - sweep * 1) * 1m}    5755n   {(trip_mv - sweep * 1) * 1m}    5756n   0
+ 6000n   0  6001n   {(trip_mv + sweep * 0.3) * 1m}  6505n   {(trip_mv + sweep * 0.3) * 1m}  6506n   0
+ 6750n   0  6751n   {(trip_mv - sweep * 0.3) * 1m}  7255n   {(trip_mv - sweep * 0.3) * 1m}  7256n   0
+ 7500n   0  7501n   {(trip_mv + sweep * 0.1) * 1m}  8005n   {(trip_mv + sweep * 0.1) * 1m}  8006n   0
+ 8250n   0  8251n   {(trip_mv - sweep * 0.1) * 1m}  8755n   {(trip_mv - sweep * 0.1) * 1m}  8756n   0
+ 9000n   0  9001n   {(trip_mv + sweep * 0.03) * 1m} 9505n   {(trip_mv + sweep * 0.03) * 1m} 9506n   0
+ 9750n   0  9751n   {(trip_mv - sweep * 0.03) * 1m} 10255n  {(trip_mv - sweep * 0.03) * 1m} 10256n  0
+ 10500n  0  10501n  {(trip_mv + sweep * 0.01) * 1m} 11005n  {(trip_mv + sweep * 0.01) * 1m} 11006n  0
+ 11250n  0  11251n  {(trip_mv - sweep * 0.01) * 1m} 11755n  {(trip_mv - sweep * 0.01) * 1m}
+ )
RBUF      bus_src      line      1k
CLINE     line         0         5p

* channel 0 selected, the test switch and channels 1 to 3 off
XSEL      vdd 0 line bus vdd padtrim_busswitch
XTEST     vdd 0 bus atest 0 padtrim_busswitch
CATEST    atest        0         2p
XBUS1     vdd 0 others bus 0 padtrim_busswitch
XBUS2     vdd 0 others bus 0 padtrim_busswitch
XBUS3     vdd 0 others bus 0 padtrim_busswitch
VOTHERS   others_src   0         0.8
ROTHERS   others_src   others    1k
COTHERS   others       0         5p
CWBUS     bus          0         100f

* ----------------------------------------------------------------------------
* Comparator and the logic's input
* ----------------------------------------------------------------------------

XCOMP     vdd 0 bus track strobe comp padtrim_comparator
CWCOMP    comp         0         5f
XLOAD     comp 0 0 vdd vdd comp_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(strobe) v(comp) v(bus_src) v(bus_base)

* Trip point by bisection of the step from -4 mV to +4 mV, 13 runs to a
* bracket of 1 uV. Each run makes comparison 0 and then comparison 1 at the
* step under test with no overdrive, and reads the output latch after that
* strobe, where a comparison still undecided would leave comparison 0's low
* decision. The run keeps its mismatch draw across alterparam and reset.
let search = 4
let lo     = -search
let hi     = search
let tries  = 13
let k      = 0
alterparam sweep = 0
while k lt tries
  let mid = (lo + hi) / 2
  alterparam trip_mv = $&mid
  reset
  tran 0.1n 2.02u 0 1n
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
let bracket_uv = (hi - lo) * 1e3
echo "search_mv = $&search"
echo "trip_mv = $&trip_mv"
echo "bracket_uv = $&bracket_uv"

* Sweep: 10 mV, 3 mV, 1 mV, 0.3 mV, 0.1 mV, 30 uV and 10 uV from that trip
* point, above then below, so every decision toggles the output. The
* waveforms go to decision.dat, where measure/decision.py times them.
alterparam trip_mv = $&trip_mv
alterparam sweep = 1
reset
tran 0.1n 11.77u 0 1n
let vdd_v = v(vdd)[length(vdd) - 1]
echo "vdd_v = $&vdd_v"
let step_mv = (v(bus_src) - v(bus_base)) * 1e3
set wr_singlescale
set wr_vecnames
wrdata decision.dat v(strobe) v(comp) step_mv
.endc

.end
