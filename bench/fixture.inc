* ============================================================================
* fixture.inc    supply, references, bias, clock and load of padtrim_top
* ============================================================================

.include circuit/padtrim_analog.spice
.include circuit/padtrim_channel.spice

* The droop needs gmin far below the default, which alone gives 1 pA/V on
* each floating node. Each bench sets its own reltol.
.options gmin=1e-15

.include bench/supplies.inc

* 4 MHz clock after the supply ramp, 50 Ohm and 1 ns edges
VCLK    CLK_SRC 0    PULSE(0 {vdd} 2u 1n 1n 124n 250n)
RCLK    CLK_SRC CLK  50

* Reset held low until the supply, bias and references have settled
VRST    RST_SRC 0    PWL(0 0 4.0625u 0 4.0635u {vdd})
RRST    RST_SRC RST_N 50

* Bias line and test pad loads
COUT    OUT     0    5p
CATEST  ATEST   0    2p

* Status outputs into the next gate's input
CDONE   DONE     0   20f
CFAIL   CAL_FAIL 0   20f
CCOMP   COMP_OUT 0   20f
