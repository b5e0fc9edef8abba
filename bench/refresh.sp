padtrim refresh: full scale held, refreshed, then held 20 us

* ============================================================================
* refresh.sp    output excursion and droop across a refresh
* ============================================================================

* The trim code is forced through TEST from reset, which skips calibration;
* codes still reach the plates in test mode, and REFRESH reloads them. Test
* mode also closes the channel's bus switch, so OUT drives BUS and ATEST
* through it during the refresh, as it does not in normal operation.

.include bench/fixture.inc
.include bench/dut_mixed.inc
.include bench/stimulus/refresh_inputs.inc

* Newton at 1e-5 and step control at reltol x trtol = 7e-4, as in the droop
* bench, for the held levels. The refresh itself is run with trtol at 3, as
* the step bench settles its steps, so that the return to 1 LSB is resolved.
.options reltol=1e-5 klu

.control
save v(out)
set xtrtol=70
stop when time > 11.2u
tran 10n 34.5u 0 50n
set xtrtol=3
delete all
stop when time > 14.2u
resume
set xtrtol=70
delete all
resume

* Levels over whole clock cycles, the hold from 2 us after the refresh
meas tran level_0     avg v(out) from=7.00u  to=8.00u
meas tran level_2047  avg v(out) from=9.25u  to=10.25u
meas tran held_before avg v(out) from=10.25u to=11.25u
meas tran held_after  avg v(out) from=13.25u to=14.25u
meas tran held_end    avg v(out) from=33.25u to=34.25u
echo "held_code = 2047"
echo "held_time = 20e-6"

* REFRESH is taken at this rising edge
echo "t_refresh = 11.25e-6"
linearize v(out)
wrdata refresh_out.txt v(out)
.endc

.end
