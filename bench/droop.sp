padtrim droop: a near full-scale code held for 100 us

* ============================================================================
* droop.sp    hold droop with the clock running, trim forced
* ============================================================================

* The trim code is forced through TEST from reset, which skips calibration;
* codes still reach the plates in test mode.

.include bench/fixture.inc
.include bench/dut_mixed.inc
.include bench/stimulus/droop_inputs.inc

* Newton at 1e-5 and step control at reltol x trtol = 7e-4, as in the channel.
* KLU took a tt run from 493 to 250 CPU s (four runs at a time) with the same
* levels to 1 uV.
.options reltol=1e-5 klu

.control
save v(out)
set xtrtol=70
tran 10n 112.0u 0 50n

* Endpoints, then the held code at both ends of 100 us, at like clock phases
meas tran level_0    avg v(out) from=7.20u   to=8.00u
meas tran level_2047 avg v(out) from=9.20u   to=10.00u
meas tran held_start avg v(out) from=11.75u  to=12.00u
meas tran held_end   avg v(out) from=111.75u to=112.00u
echo "held_code = 2000"
echo "held_time = 100e-6"
.endc

.end
