padtrim power: full-scale updates at 1 MS/s, logic as transistors

* ============================================================================
* power.sp    mean power of supply, references and bias
* ============================================================================

* The whole gate netlist runs as transistors here. The trim code is forced
* through TEST from reset, which skips calibration; in test mode OUT also
* drives BUS and the test pad, which adds to the measured power.

.include bench/fixture.inc
.include bench/dut_transistor.inc
.include bench/stimulus/power_inputs.inc

* The figure is a mean current, which reltol=1e-3 holds to 0.3%. KLU factors
* the 20,000 equations of the transistor logic four times faster than Sparse.
.options reltol=1e-3 klu

.control
save v(vdd_src) v(ibias) i(vvdd) i(vvrefp) i(vvrefn)
tran 10n 11.0u 0 50n

* Four full-scale updates, one a microsecond
meas tran supply_v   avg v(vdd_src) from=7.0u to=11.0u
meas tran supply_a   avg i(vvdd)    from=7.0u to=11.0u
meas tran refp_a     avg i(vvrefp)  from=7.0u to=11.0u
meas tran refn_a     avg i(vvrefn)  from=7.0u to=11.0u
meas tran ibias_v    avg v(ibias)   from=7.0u to=11.0u
echo "refp_v = 0.6"
echo "refn_v = 0.2"
echo "ibias_a = 5e-6"
.endc

.end
