padtrim power: full-scale updates at 1 MS/s after calibration

* ============================================================================
* power.sp    mean power of supply, references and bias
* ============================================================================

.include bench/fixture.inc
.include bench/stimulus/power_inputs.inc

.control
save v(done) v(vdd_src) v(ibias) i(vvdd) i(vvrefp) i(vvrefn)
tran 10n 36.0u 0 50n
meas tran t_done when v(done)=0.8 rise=1

* Four full-scale updates, one a microsecond
meas tran supply_v   avg v(vdd_src) from=32.0u to=36.0u
meas tran supply_a   avg i(vvdd)    from=32.0u to=36.0u
meas tran refp_a     avg i(vvrefp)  from=32.0u to=36.0u
meas tran refn_a     avg i(vvrefn)  from=32.0u to=36.0u
meas tran ibias_v    avg v(ibias)   from=32.0u to=36.0u
echo "refp_v = 0.6"
echo "refn_v = 0.2"
echo "ibias_a = 5e-6"
echo "window_from = 32.0e-6"
.endc

.end
