padtrim step: full-scale steps into 5 pF through the logic

* ============================================================================
* step.sp    full-scale steps up and down after calibration
* ============================================================================

.include bench/fixture.inc
.include bench/dut_mixed.inc
.include bench/stimulus/step_inputs.inc

* Newton at 1e-5 and step control at reltol x trtol = 7e-4, as in the channel,
* up to the steps. Settling to 1 LSB of 2047 needs a tighter step control, so
* the run stops before the steps and resumes with trtol at 3. At tt that read
* the same settling times (360 ns up, 260 ns down) as trtol 1. KLU took a tt
* run from 347 to 171 CPU s (four runs at a time) with the same settling times.
.options reltol=1e-5 klu

.control
save v(out) v(done)
set xtrtol=70
stop when time > 32u
tran 10n 36.2u 0 50n
set xtrtol=3
delete all
resume
meas tran t_done when v(done)=0.8 rise=1

* Plates move at the rising edge that takes each write
echo "t_step_up = 32.25e-6"
echo "t_step_down = 34.25e-6"
linearize v(out)
wrdata step_out.txt v(out)
.endc

.end
