padtrim channel: power-up, calibration, coded outputs

* ============================================================================
* channel.sp    whole channel from power-up through calibration
* ============================================================================

.include bench/fixture.inc
.include bench/dut_mixed.inc
.include bench/stimulus/channel_inputs.inc

.control
save v(out) v(done) v(rst_n) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)
tran 10n 45.3u 0 50n

* Calibration
meas tran t_reset when v(rst_n)=0.8 rise=1
meas tran t_done  when v(done)=0.8  rise=1
meas tran trim_b0 find v(xdut.t0) at=30.9u
meas tran trim_b1 find v(xdut.t1) at=30.9u
meas tran trim_b2 find v(xdut.t2) at=30.9u
meas tran trim_b3 find v(xdut.t3) at=30.9u

echo "t_first_level = 32.1e-6"

* Output level of each written code, averaged over 0.85 us to 0.99 us after the plates move
meas tran level_0    avg v(out) from=32.100u to=32.240u
meas tran level_2047 avg v(out) from=33.100u to=33.240u
meas tran level_31   avg v(out) from=34.100u to=34.240u
meas tran level_32   avg v(out) from=35.100u to=35.240u
meas tran level_63   avg v(out) from=36.100u to=36.240u
meas tran level_64   avg v(out) from=37.100u to=37.240u
meas tran level_127  avg v(out) from=38.100u to=38.240u
meas tran level_128  avg v(out) from=39.100u to=39.240u
meas tran level_255  avg v(out) from=40.100u to=40.240u
meas tran level_256  avg v(out) from=41.100u to=41.240u
meas tran level_511  avg v(out) from=42.100u to=42.240u
meas tran level_512  avg v(out) from=43.100u to=43.240u
meas tran level_1023 avg v(out) from=44.100u to=44.240u
meas tran level_1024 avg v(out) from=45.100u to=45.240u
.endc

.end
