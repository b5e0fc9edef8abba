padtrim refresh: a held code before and after a refresh

* ============================================================================
* refresh.sp    output level across a refresh of the top plates
* ============================================================================

* The trim code is forced through TEST from reset, which skips calibration;
* codes still reach the plates in test mode.

.include bench/fixture.inc
.include bench/dut_mixed.inc
.include bench/stimulus/refresh_inputs.inc

.options reltol=1e-4

.control
save v(out)
tran 10n 16.0u 0 50n

meas tran level_0       avg v(out) from=7.20u  to=8.00u
meas tran level_2047    avg v(out) from=9.20u  to=10.00u
meas tran held_before   avg v(out) from=12.40u to=13.10u
meas tran held_after    avg v(out) from=15.20u to=15.90u
echo "held_code = 1500"
.endc

.end
