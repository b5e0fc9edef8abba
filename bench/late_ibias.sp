padtrim late bias: calibration with IBIAS arriving 9 us after RST_N

* ============================================================================
* late_ibias.sp    start-up with the bias current late
* ============================================================================

* RST_N must rise only after VDD, IBIAS and the references have settled.
* This run breaks that rule on purpose to record what the self-test at code 0
* does with a buffer that has no bias: each failed start restarts the search,
* and after three restarts CAL_FAIL rises.

.include bench/fixture.inc
.include bench/dut_mixed.inc
.include bench/stimulus/channel_inputs.inc

.options reltol=1e-4

.control
save v(done) v(cal_fail) v(rst_n) v(ibias) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)
alter @iibias[pwl] = [ 0 0 13.06u 0 13.07u 5u 100u 5u ]
tran 10n 32u 0 50n

meas tran t_reset  when v(rst_n)=0.8 rise=1
meas tran t_done   when v(done)=0.8  rise=1
meas tran cal_fail find v(cal_fail) at=31.9u
meas tran trim_b0  find v(xdut.t0)  at=31.9u
meas tran trim_b1  find v(xdut.t1)  at=31.9u
meas tran trim_b2  find v(xdut.t2)  at=31.9u
meas tran trim_b3  find v(xdut.t3)  at=31.9u
.endc

.end
