padtrim comparator: decisions, delay, kick-back and offset

* ============================================================================
* comparator.sp    functional test of padtrim_comparator at 4 MHz
* ============================================================================

.include circuit/padtrim_comparator.spice

* ----------------------------------------------------------------------------
* Supply, clocks and bus
* ----------------------------------------------------------------------------

VCMPDD    cmp_vdd_src  0        pwl(0 0 1u {vdd})
RCMPDD    cmp_vdd_src  cmp_vdd  0.5
CCMPDD    cmp_vdd      0        1n

* One comparison every 750 ns from 2 us: TRACK for 125 ns, BUS step
* 250 ns after TRACK rises, STROBE 500 ns after for 250 ns, OUT read at 625 ns
VCMPTRK   cmp_trk_src  0        pulse(0 {vdd} 2u 1n 1n 124n 750n)
RCMPTRK   cmp_trk_src  cmp_trk  50
VCMPSTB   cmp_stb_src  0        pulse(0 {vdd} 2.5u 1n 1n 249n 750n)
RCMPSTB   cmp_stb_src  cmp_stb  50

* BUS through 5 kOhm, bus switch and buffer output at their worst.
* Comparisons 1 to 14 step by 0.2 mV, 2 mV and 20 mV from 0.38 V to 0.45 V,
* and 15 to 31 step from -4 mV to +4 mV by 0.5 mV to find the offset.
VCMPBUS   cmp_bus_src  0        pwl(
+ 0 0.40000          1881n 0.40000      2250n 0.40000      2251n 0.40020      2630n 0.40020
+ 2631n 0.40000      3000n 0.40000      3001n 0.39980      3380n 0.39980      3381n 0.40000
+ 3750n 0.40000      3751n 0.39980      4130n 0.39980      4131n 0.40000      4500n 0.40000
+ 4501n 0.40020      4880n 0.40020      4881n 0.38000      5250n 0.38000      5251n 0.38020
+ 5630n 0.38020      5631n 0.38000      6000n 0.38000      6001n 0.37980      6380n 0.37980
+ 6381n 0.45000      6750n 0.45000      6751n 0.45020      7130n 0.45020      7131n 0.45000
+ 7500n 0.45000      7501n 0.44980      7880n 0.44980      7881n 0.42000      8250n 0.42000
+ 8251n 0.44000      8630n 0.44000      8631n 0.42000      9000n 0.42000      9001n 0.41980
+ 9380n 0.41980      9381n 0.42000      9750n 0.42000      9751n 0.40000      10130n 0.40000
+ 10131n 0.42000     10500n 0.42000     10501n 0.42020     10880n 0.42020     10881n 0.40000
+ 11250n 0.40000     11251n 0.40200     11630n 0.40200     11631n 0.40000     12000n 0.40000
+ 12001n 0.39800     12380n 0.39800     12381n 0.40000     12750n 0.40000     12751n 0.39600
+ 13130n 0.39600     13131n 0.40000     13500n 0.40000     13501n 0.39650     13880n 0.39650
+ 13881n 0.40000     14250n 0.40000     14251n 0.39700     14630n 0.39700     14631n 0.40000
+ 15000n 0.40000     15001n 0.39750     15380n 0.39750     15381n 0.40000     15750n 0.40000
+ 15751n 0.39800     16130n 0.39800     16131n 0.40000     16500n 0.40000     16501n 0.39850
+ 16880n 0.39850     16881n 0.40000     17250n 0.40000     17251n 0.39900     17630n 0.39900
+ 17631n 0.40000     18000n 0.40000     18001n 0.39950     18380n 0.39950     18381n 0.40000
+ 18750n 0.40000     18751n 0.40000     19130n 0.40000     19131n 0.40000     19500n 0.40000
+ 19501n 0.40050     19880n 0.40050     19881n 0.40000     20250n 0.40000     20251n 0.40100
+ 20630n 0.40100     20631n 0.40000     21000n 0.40000     21001n 0.40150     21380n 0.40150
+ 21381n 0.40000     21750n 0.40000     21751n 0.40200     22130n 0.40200     22131n 0.40000
+ 22500n 0.40000     22501n 0.40250     22880n 0.40250     22881n 0.40000     23250n 0.40000
+ 23251n 0.40300     23630n 0.40300     23631n 0.40000     24000n 0.40000     24001n 0.40350
+ 24380n 0.40350     24381n 0.40000     24750n 0.40000     24751n 0.40400
+ )
RCMPBUS   cmp_bus_src  cmp_bus  5k

* Estimated wire loads: 100 fF on BUS, 5 fF on the decision
CCMPBUS   cmp_bus      0        100f
CCMPOUT   cmp_out      0        5f

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------

XDUT      cmp_vdd 0 cmp_bus cmp_trk cmp_stb cmp_out padtrim_comparator
XLOAD     cmp_out 0 0 cmp_vdd cmp_vdd cmp_load sky130_fd_sc_hd__inv_1

.control
save v(cmp_vdd) v(cmp_bus) v(cmp_bus_src) v(cmp_stb) v(cmp_out)
tran 0.1n 25.3u

let cmp_half  = v(cmp_vdd)[length(cmp_vdd) - 1] / 2

* Step size in mV and its sign (1 up, 0 down), which is the right decision
compose cmp_base     values 0.4 0.4 0.4 0.4 0.38 0.38 0.45 0.45 0.42 0.42 0.42 0.42 0.4 0.4
compose cmp_size     values 0.2 0.2 0.2 0.2 0.2  0.2  0.2  0.2  20   0.2  20   0.2  2   2
compose cmp_up       values 1   0   0   1   1    0    1    0    1    0    0    1    1   0
let cmp_functional = 14
let cmp_count      = 31

* Kick-back on BUS, taken only where the BUS source is still: from 100 ns
* before TRACK rises to 240 ns after, which holds the strobe's falling edge,
* and from 400 ns to 620 ns, which holds its rising edge and the decision
let cmp_kick     = v(cmp_bus) - v(cmp_bus_src)
let cmp_kick_max = -1
let cmp_kick_min = 1

* Decisions, delay after STROBE where OUT toggles, offset from the staircase
let cmp_wrong     = 0
let cmp_delay_max = 0
let cmp_toggles   = 0
let cmp_previous  = -1
let cmp_trip      = -1
let cmp_turns     = 0
let cmp_first     = -1
let k = 0
while k lt cmp_count
  let cmp_t0   = 2u + k * 750n
  let cmp_t_rd = cmp_t0 + 625n
  let cmp_t_lo = cmp_t0 + 400n
  let cmp_read = -1
  meas tran cmp_read find v(cmp_out) at=$&cmp_t_rd

  * The first TRACK charges an empty hold capacitor, which is no kick-back
  if k gt 0
    let cmp_w_from = cmp_t0 - 100n
    let cmp_w_to   = cmp_t0 + 240n
    let cmp_k_hi   = -1
    let cmp_k_lo   = 1
    meas tran cmp_k_hi max cmp_kick from=$&cmp_w_from to=$&cmp_w_to
    meas tran cmp_k_lo min cmp_kick from=$&cmp_w_from to=$&cmp_w_to
    let cmp_kick_max = max(cmp_kick_max, cmp_k_hi)
    let cmp_kick_min = min(cmp_kick_min, cmp_k_lo)
  end
  let cmp_w_from = cmp_t0 + 400n
  let cmp_w_to   = cmp_t0 + 620n
  let cmp_k_hi   = -1
  let cmp_k_lo   = 1
  meas tran cmp_k_hi max cmp_kick from=$&cmp_w_from to=$&cmp_w_to
  meas tran cmp_k_lo min cmp_kick from=$&cmp_w_from to=$&cmp_w_to
  let cmp_kick_max = max(cmp_kick_max, cmp_k_hi)
  let cmp_kick_min = min(cmp_kick_min, cmp_k_lo)
  let cmp_decision = cmp_read gt cmp_half
  let number = k + 1

  if k lt cmp_functional
    let cmp_expected = cmp_up[k]
    let cmp_wrong    = cmp_wrong + (cmp_decision ne cmp_expected)
    let cmp_base_v   = cmp_base[k]
    let cmp_step_mv  = (2 * cmp_up[k] - 1) * cmp_size[k]
    echo "comparison $&number: BUS $&cmp_base_v V, step $&cmp_step_mv mV, decision $&cmp_decision"
  else
    let cmp_step_mv = -4 + (k - cmp_functional) * 0.5
    echo "comparison $&number: BUS 0.4 V, step $&cmp_step_mv mV, decision $&cmp_decision"
    if k eq cmp_functional
      let cmp_first = cmp_decision
    else
      if cmp_decision ne cmp_previous
        let cmp_turns = cmp_turns + 1
        let cmp_trip  = cmp_step_mv - 0.25
      end
    end
  end

  if (k gt 0) and (cmp_decision ne cmp_previous) and (cmp_read ge 0)
    let cmp_t_strobe = -1
    let cmp_t_out    = -1
    meas tran cmp_t_strobe when v(cmp_stb)=$&cmp_half rise=1 td=$&cmp_t_lo
    meas tran cmp_t_out    when v(cmp_out)=$&cmp_half cross=1 td=$&cmp_t_lo
    let cmp_delay = cmp_t_out - cmp_t_strobe
    if (cmp_t_strobe gt 0) and (cmp_t_out gt cmp_t_strobe)
      let cmp_toggles = cmp_toggles + 1
      if cmp_delay gt cmp_delay_max
        let cmp_delay_max = cmp_delay
      end
    end
  end
  let cmp_previous = cmp_decision
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let wrong     = cmp_wrong
let delay_ns  = cmp_delay_max * 1e9
let kick_p_mv = cmp_kick_max * 1e3
let kick_n_mv = cmp_kick_min * 1e3
echo "wrong = $&wrong"
if cmp_toggles gt 0
  echo "delay_ns = $&delay_ns"
else
  echo "OUT never toggled, no delay figure"
end
if (cmp_kick_max gt -1) and (cmp_kick_min lt 1)
  echo "kick_up_mv = $&kick_p_mv"
  echo "kick_down_mv = $&kick_n_mv"
end

* The staircase must turn exactly once, from 0 to 1
if (cmp_first eq 0) and (cmp_turns eq 1)
  let offset_mv = cmp_trip
  echo "offset_mv = $&offset_mv"
else
  echo "staircase did not turn once inside -4 mV to +4 mV, no offset figure"
end
.endc

.end
