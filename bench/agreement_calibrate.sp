padtrim agreement: forced-trim levels, then calibration from the fall of TEST

* ============================================================================
* agreement_calibrate.sp    forced-trim levels, then a calibration to DONE
* ============================================================================

* The trim code is forced through TEST from reset, which skips calibration;
* codes still reach the plates in test mode. A change of TRIM_FORCE goes
* through the final reset and reloads the code on the plates. When TEST
* falls the channel still needs its calibration, and the search starts.

.include bench/fixture.inc
.include bench/dut_mixed.inc
.include bench/stimulus/agreement_calibrate_inputs.inc

* Newton at 1e-5 and step control at reltol x trtol = 7e-4, as in the channel
.options reltol=1e-5 klu

.control
save v(out) v(test) v(done) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)
set xtrtol=70

* The run ends where DONE rises, so its length follows the search, and the
* stop time allows the specification's 128 cycles after TEST falls. DONE is
* watched only after the forced levels, so that nothing earlier ends the run.
stop when time > 23.5u
tran 10n 56.125u 0 50n
delete all
stop when v(done) > 1.2
resume

* Levels averaged over the last 150 ns to 10 ns of each code, at like clock phases
* Trim code 8: endpoints, bit weights and carries
meas tran t8_level_0      avg v(out) from=6.100u   to=6.240u
meas tran t8_level_1      avg v(out) from=6.600u   to=6.740u
meas tran t8_level_2      avg v(out) from=7.100u   to=7.240u
meas tran t8_level_4      avg v(out) from=7.600u   to=7.740u
meas tran t8_level_8      avg v(out) from=8.100u   to=8.240u
meas tran t8_level_16     avg v(out) from=8.600u   to=8.740u
meas tran t8_level_31     avg v(out) from=9.100u   to=9.240u
meas tran t8_level_32     avg v(out) from=9.600u   to=9.740u
meas tran t8_level_63     avg v(out) from=10.100u  to=10.240u
meas tran t8_level_64     avg v(out) from=10.600u  to=10.740u
meas tran t8_level_127    avg v(out) from=11.100u  to=11.240u
meas tran t8_level_128    avg v(out) from=11.600u  to=11.740u
meas tran t8_level_255    avg v(out) from=12.100u  to=12.240u
meas tran t8_level_256    avg v(out) from=12.600u  to=12.740u
meas tran t8_level_511    avg v(out) from=13.100u  to=13.240u
meas tran t8_level_512    avg v(out) from=13.600u  to=13.740u
meas tran t8_level_1023   avg v(out) from=14.100u  to=14.240u
meas tran t8_level_1024   avg v(out) from=14.600u  to=14.740u
meas tran t8_level_2047   avg v(out) from=15.350u  to=15.490u

* Trim code 0: endpoints and carries
meas tran t0_level_0      avg v(out) from=16.600u  to=16.740u
meas tran t0_level_31     avg v(out) from=17.100u  to=17.240u
meas tran t0_level_32     avg v(out) from=17.600u  to=17.740u
meas tran t0_level_63     avg v(out) from=18.100u  to=18.240u
meas tran t0_level_64     avg v(out) from=18.600u  to=18.740u
meas tran t0_level_127    avg v(out) from=19.100u  to=19.240u
meas tran t0_level_128    avg v(out) from=19.600u  to=19.740u
meas tran t0_level_255    avg v(out) from=20.100u  to=20.240u
meas tran t0_level_256    avg v(out) from=20.600u  to=20.740u
meas tran t0_level_511    avg v(out) from=21.100u  to=21.240u
meas tran t0_level_512    avg v(out) from=21.600u  to=21.740u
meas tran t0_level_1023   avg v(out) from=22.100u  to=22.240u
meas tran t0_level_1024   avg v(out) from=22.600u  to=22.740u
meas tran t0_level_2047   avg v(out) from=23.350u  to=23.490u

* Calibration from the fall of TEST
meas tran cal_t_start when v(test)=0.8 fall=1
meas tran cal_t_done  when v(done)=0.8 rise=1
meas tran cal_trim_b0 find v(xdut.t0) when v(done)=0.8 rise=1
meas tran cal_trim_b1 find v(xdut.t1) when v(done)=0.8 rise=1
meas tran cal_trim_b2 find v(xdut.t2) when v(done)=0.8 rise=1
meas tran cal_trim_b3 find v(xdut.t3) when v(done)=0.8 rise=1
.endc

.end
