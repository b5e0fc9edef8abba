padtrim noise: comparator input and buffer output noise, estimated from .noise

* ============================================================================
* noise.sp    comparator and buffer noise from .noise
* ============================================================================

.include circuit/padtrim_comparator.spice
.include circuit/padtrim_buffer.spice

.option sparse

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* ngspice devices are silent in transient, so this figure is an estimate from
* .noise in two frozen states of a clocked circuit:
*
*   sampled   .noise of the held node with the track switch on, integrated
*             from 1 Hz to 100 GHz, which is the kT/C the hold capacitor keeps
*   latch     first-stage density referred to BUS, with both ramp nodes held
*             at the second stage's threshold, the tail and the ramp
*             cascodes held on and the clamp cascodes off, integrated
*             from 1 kHz to 1/(2 T_int)
*
* T_int is measured on a third copy that makes one real comparison: from the
* release of the ramp clear (release_b falling through VDD/2) to the first
* latch output falling through VDD/2 or to the stop of the integration
* (stop rising through VDD/2), whichever comes first. The threshold is the
* mean of the two ramp voltages at that instant. The two parts add as
* root-sum-square and are referred to X by the buffer gain of 2.
*
* BUS is driven through 5 kOhm, the bus switch and buffer output at their
* worst, and that resistor's noise is kept in both parts. Estimated wire
* loads: 100 fF on BUS and 5 fF on the decision.

* Sampled part, track switch on
VCMPTDD   cmp_track_vdd   0               {vdd}
VCMPTBUS  cmp_track_src   0               dc 0.4 ac 1
RCMPTBUS  cmp_track_src   cmp_track_bus   5k
CCMPTBUS  cmp_track_bus   0               100f
VCMPTTRK  cmp_track_tsrc  0               {vdd}
RCMPTTRK  cmp_track_tsrc  cmp_track_trk   50
VCMPTSTB  cmp_track_ssrc  0               0
RCMPTSTB  cmp_track_ssrc  cmp_track_stb   50
CCMPTOUT  cmp_track_out   0               5f
XTRACK    cmp_track_vdd 0 cmp_track_bus cmp_track_trk cmp_track_stb cmp_track_out padtrim_comparator

* Latch part, strobe high, ramp nodes and tail gate forced
VCMPLDD   cmp_latch_vdd   0               {vdd}
VCMPLBUS  cmp_latch_src   0               dc 0.4 ac 1
RCMPLBUS  cmp_latch_src   cmp_latch_bus   5k
CCMPLBUS  cmp_latch_bus   0               100f
VCMPLTRK  cmp_latch_tsrc  0               0
RCMPLTRK  cmp_latch_tsrc  cmp_latch_trk   50
VCMPLSTB  cmp_latch_ssrc  0               {vdd}
RCMPLSTB  cmp_latch_ssrc  cmp_latch_stb   50
CCMPLOUT  cmp_latch_out   0               5f
XLATCH    cmp_latch_vdd 0 cmp_latch_bus cmp_latch_trk cmp_latch_stb cmp_latch_out padtrim_comparator

* Junction leakage would pull the floating held node to ground in the
* operating point, so a 1 MH choke ties it to 0.4 V. It is open above 200 Hz.
VCMPLTIE  cmp_latch_tie   0               0.4
LCMPLTIE  cmp_latch_tie   xlatch.hold     1meg

VCMPLOFF  xlatch.tail_off 0               0
VCMPLCAS  xlatch.cas_off  0               0
VCMPLCLP  xlatch.clamp_off 0              {vdd}
VCMPLRP   xlatch.ramp_inp 0               0.7
VCMPLRH   xlatch.ramp_hold 0              0.7

* Difference of the two ramp currents, 1 V per uA
HCMPLP    cmp_latch_half  0               VCMPLRP  1meg
HCMPLH    cmp_latch_diff  cmp_latch_half  VCMPLRH  -1meg

* Timing copy, one comparison from a supply ramp
VCMPXDD   cmp_time_vdd    0               pwl(0 0 1u {vdd})
VCMPXBUS  cmp_time_src    0               pwl(0 0.4 2.25u 0.4 2.251u 0.401)
RCMPXBUS  cmp_time_src    cmp_time_bus    5k
CCMPXBUS  cmp_time_bus    0               100f
VCMPXTRK  cmp_time_tsrc   0               pulse(0 {vdd} 2u 1n 1n 124n 10u)
RCMPXTRK  cmp_time_tsrc   cmp_time_trk    50
VCMPXSTB  cmp_time_ssrc   0               pulse(0 {vdd} 2.5u 1n 1n 249n 10u)
RCMPXSTB  cmp_time_ssrc   cmp_time_stb    50
CCMPXOUT  cmp_time_out    0               5f
XTIME     cmp_time_vdd 0 cmp_time_bus cmp_time_trk cmp_time_stb cmp_time_out padtrim_comparator

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------

* Closed loop at mid-scale into the 5 pF bias line. The array is a floating
* 6.7 pF node; the resistor that sets its operating point is noiseless, since
* the array's reset noise is sampled once and is not part of this band.
VBUFDD    buf_vdd         0               {vdd}
IBUFB     0               buf_ibias       5u
RBUFB     buf_ibias       0               10meg
CBUFB     buf_ibias       0               1p
VBUFX     buf_xsrc        0               dc 0.4 ac 1
RBUFX     buf_xsrc        buf_x           1g noisy=0
CBUFX     buf_x           0               6.7p
XBUF      buf_vdd 0 buf_ibias buf_x buf_out buf_fb padtrim_buffer
CBUFL     buf_out         0               5p
CBUFW     buf_out         0               40f

.control
save v(cmp_time_vdd) v(cmp_time_out) v(xtime.release_b) v(xtime.latch_p) v(xtime.latch_n) v(xtime.stop) v(xtime.ramp_inp) v(xtime.ramp_hold)

* Steps of at most 0.5 ns give T_int within 0.01 ns of 0.1 ns steps, and the
* same figures, in a quarter of the time
tran 0.1n 2.8u 0 0.5n

* Integration time and threshold. INP sits 1 mV above the held value, so
* latch_n falls and OUT rises, unless a mismatch sample's offset is larger;
* then latch_p falls and OUT stays low, and the integration is timed alike.
let cmp_half     = v(cmp_time_vdd)[length(cmp_time_vdd) - 1] / 2
let cmp_t_start  = -1
let cmp_t_n      = -1
let cmp_t_p      = -1
let cmp_t_stop   = -1
let cmp_decision = -1
let cmp_ramp_p   = -1
let cmp_ramp_h   = -1
meas tran cmp_t_start  when v(xtime.release_b)=$&cmp_half fall=1 td=2.4u
meas tran cmp_t_n      when v(xtime.latch_n)=$&cmp_half   fall=1 td=2.4u
meas tran cmp_t_p      when v(xtime.latch_p)=$&cmp_half   fall=1 td=2.4u
meas tran cmp_t_stop   when v(xtime.stop)=$&cmp_half      rise=1 td=2.4u
meas tran cmp_decision find v(cmp_time_out) at=2.7u
let cmp_high = cmp_decision gt cmp_half
let cmp_t_latch = cmp_t_n
if cmp_high eq 0
  let cmp_t_latch = cmp_t_p
end
let cmp_t_end = cmp_t_latch
if (cmp_t_stop gt 0) and (cmp_t_stop lt cmp_t_latch)
  let cmp_t_end = cmp_t_stop
end
meas tran cmp_ramp_p   find v(xtime.ramp_inp)  at=$&cmp_t_end
meas tran cmp_ramp_h   find v(xtime.ramp_hold) at=$&cmp_t_end

* exactly one latch side falls, the one that the decision names
let cmp_ok = (cmp_t_start gt 0) and (cmp_t_latch gt cmp_t_start) and (cmp_t_stop gt cmp_t_start)
let cmp_ok = cmp_ok and ((cmp_t_n gt 0) ne (cmp_t_p gt 0))
let cmp_ok = cmp_ok and (cmp_ramp_p gt 0) and (cmp_ramp_h gt 0)
let cmp_t_int = cmp_t_end - cmp_t_start
let cmp_vth   = (cmp_ramp_p + cmp_ramp_h) / 2
let cmp_f_high = 1 / (2 * cmp_t_int)
set cmp_ok     = $&cmp_ok
set cmp_t_int  = $&cmp_t_int
set cmp_vth    = $&cmp_vth
set cmp_f_high = $&cmp_f_high
delete all

if $cmp_ok
  * Latch part
  alter VCMPLRP dc = $cmp_vth
  alter VCMPLRH dc = $cmp_vth
  op
  set cmp_ramp_ua = $&i(VCMPLRP)
  noise v(cmp_latch_diff) VCMPLBUS dec 20 1k $cmp_f_high 1
  set cmp_latch_bus = $&inoise_total

  * Sampled part
  noise v(xtrack.hold) VCMPTBUS dec 20 1 100G 1
  set cmp_track_bus = $&onoise_total

  let cmp_tint_ns   = $cmp_t_int * 1e9
  let cmp_ramp_ua   = $cmp_ramp_ua * 1e6
  let cmp_latch_uv  = $cmp_latch_bus * 1e6
  let cmp_track_uv  = $cmp_track_bus * 1e6
  let comparator_uv = sqrt(cmp_latch_uv^2 + cmp_track_uv^2) / 2
  echo "comparator_tint_ns = $&cmp_tint_ns"
  echo "comparator_vth_v = $cmp_vth"
  echo "comparator_ramp_ua = $&cmp_ramp_ua"
  echo "comparator_latch_bus_uv = $&cmp_latch_uv"
  echo "comparator_track_bus_uv = $&cmp_track_uv"
  echo "comparator_uv = $&comparator_uv"
else
  echo "comparator timing copy made no clean decision, no figure"
end

* Buffer output noise, 10 Hz to 1 MHz
noise v(buf_out) VBUFX dec 20 10 1meg 1
let output_uv = onoise_total * 1e6
echo "output_uv = $&output_uv"
.endc

.end
