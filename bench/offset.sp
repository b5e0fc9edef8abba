padtrim offset: comparator trip point by bisection

* ============================================================================
* offset.sp    comparator trip point, one comparison a run
* ============================================================================

.include circuit/padtrim_comparator.spice

.param step = 0

* ----------------------------------------------------------------------------
* Supply, clocks and bus
* ----------------------------------------------------------------------------

VCMPDD    cmp_vdd_src  0        pwl(0 0 0.5u {vdd})
RCMPDD    cmp_vdd_src  cmp_vdd  0.5
CCMPDD    cmp_vdd      0        1n

* TRACK for 125 ns from 1 us, BUS steps 250 ns after TRACK rises, STROBE
* 500 ns after it, OUT read 125 ns into the strobe, as in the channel
VCMPTRK   cmp_trk_src  0        pwl(0 0 1u 0 1.001u {vdd} 1.125u {vdd} 1.126u 0)
RCMPTRK   cmp_trk_src  cmp_trk  50
VCMPSTB   cmp_stb_src  0        pwl(0 0 1.5u 0 1.501u {vdd} 1.75u {vdd} 1.751u 0)
RCMPSTB   cmp_stb_src  cmp_stb  50

* BUS through 5 kOhm, bus switch and buffer output at their worst
VCMPBUS   cmp_bus_src  0        pwl(0 0.4 1.25u 0.4 1.251u {0.4 + step})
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
set noaskquit
save v(cmp_out) v(cmp_vdd)

* The trip point lies within 8 mV of zero for any sample the kit draws at
* six sigma. Nine halvings of 16 mV leave 31 uV.
let low  = -8e-3
let high = 8e-3
let tries = 0
while tries lt 9
  let middle = (low + high)/2
  alterparam step = $&middle
  reset
  tran 0.5n 1.7u
  let half = v(cmp_vdd)[length(cmp_vdd) - 1]/2
  let decision = v(cmp_out)[length(cmp_out) - 1]
  set above = 0
  if decision gt half
    set above = 1
  end
  destroy all
  if $above eq 1
    let high = middle
  else
    let low = middle
  end
  let tries = tries + 1
end

* both ends must have decided as their side of the search says
alterparam step = $&low
reset
tran 0.5n 1.7u
let decision = v(cmp_out)[length(cmp_out) - 1] gt v(cmp_vdd)[length(cmp_vdd) - 1]/2
echo "low_decision = $&decision"
destroy all
alterparam step = $&high
reset
tran 0.5n 1.7u
let decision = v(cmp_out)[length(cmp_out) - 1] gt v(cmp_vdd)[length(cmp_vdd) - 1]/2
echo "high_decision = $&decision"
destroy all

let trip_mv = 1e3*(low + high)/2
let bracket_mv = 1e3*(high - low)
echo "bracket_mv = $&bracket_mv"
echo "trip_mv = $&trip_mv"
.endc

.end
