padtrim channel: power-up, calibration, coded outputs

* ============================================================================
* channel.sp    whole channel from power-up through calibration
* ============================================================================

.include bench/fixture.inc
.include bench/dut_mixed.inc
.include bench/stimulus/channel_inputs.inc

* The charge on the floating top plates drifts with each Newton residual,
* which at reltol=1e-4 moved the levels after the full-scale step by up to
* 0.08 LSB, so Newton runs at 1e-5. ngspice cuts trtol to 1 when XSPICE
* devices are present, and xtrtol=70 puts the step control back at the default
* reltol x trtol of 7e-4. KLU took a tt run from 366 to 267 CPU s (four runs
* at a time) with the same trim code and levels to 0.0003 LSB. At ss it ended
* calibration at trim code 8 where the default solver ends at 7 (carry DNL
* +0.41 against -0.09 LSB): a decision there falls within the solvers'
* rounding of the comparator's threshold. Gear integration, tried as well,
* did the same at ff and moved every level by -0.01 LSB, so it is not used.
.options reltol=1e-5 klu

.control
save v(out) v(done) v(rst_n) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)
set xtrtol=70
tran 10n 42.05u 0 50n

* Calibration
meas tran t_reset when v(rst_n)=0.8 rise=1
meas tran t_done  when v(done)=0.8  rise=1
meas tran trim_b0 find v(xdut.t0) at=30.9u
meas tran trim_b1 find v(xdut.t1) at=30.9u
meas tran trim_b2 find v(xdut.t2) at=30.9u
meas tran trim_b3 find v(xdut.t3) at=30.9u

echo "t_first_level = 32.1e-6"

* Output level of each written code, averaged over 0.60 us to 0.74 us after the plates move
meas tran level_0    avg v(out) from=32.100u to=32.240u
meas tran level_2047 avg v(out) from=32.850u to=32.990u
meas tran level_31   avg v(out) from=33.600u to=33.740u
meas tran level_32   avg v(out) from=34.350u to=34.490u
meas tran level_63   avg v(out) from=35.100u to=35.240u
meas tran level_64   avg v(out) from=35.850u to=35.990u
meas tran level_127  avg v(out) from=36.600u to=36.740u
meas tran level_128  avg v(out) from=37.350u to=37.490u
meas tran level_255  avg v(out) from=38.100u to=38.240u
meas tran level_256  avg v(out) from=38.850u to=38.990u
meas tran level_511  avg v(out) from=39.600u to=39.740u
meas tran level_512  avg v(out) from=40.350u to=40.490u
meas tran level_1023 avg v(out) from=41.100u to=41.240u
meas tran level_1024 avg v(out) from=41.850u to=41.990u
.endc

.end
