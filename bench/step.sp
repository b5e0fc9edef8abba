padtrim step: full-scale steps into 5 pF through the logic

* ============================================================================
* step.sp    full-scale steps up and down after calibration
* ============================================================================

.include bench/fixture.inc
.include bench/dut_mixed.inc
.include bench/stimulus/step_inputs.inc

.control
save v(out) v(done)
tran 10n 37.2u 0 50n
meas tran t_done when v(done)=0.8 rise=1

* Plates move at the rising edge that takes each write
echo "t_step_up = 33.25e-6"
echo "t_step_down = 35.25e-6"
linearize v(out)
wrdata step_out.txt v(out)
.endc

.end
