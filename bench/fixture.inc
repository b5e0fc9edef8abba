* ============================================================================
* fixture.inc    supply, references, bias, clock and load of padtrim_top
* ============================================================================

.include circuit/padtrim_analog.spice
.include circuit/padtrim_channel.spice

* The droop needs gmin far below the default, which alone gives 1 pA/V on
* each floating node. Each bench sets its own reltol.
.options gmin=1e-15

* Supply ramp, then the bench's own source impedance and decoupling
VVDD    VDD_SRC 0    PWL(0 0 1u {vdd})
RVDD    VDD_SRC VDD  0.5
CVDD    VDD     0    10n

* References through 50 Ohm with 1 nF at the pin
VVREFP  VREFP_SRC 0  0.6
RVREFP  VREFP_SRC VREFP 50
CVREFP  VREFP   0    1n
VVREFN  VREFN_SRC 0  0.2
RVREFN  VREFN_SRC VREFN 50
CVREFN  VREFN   0    1n

* Bias current into the pin, from a source of 10 MOhm and 1 pF
IIBIAS  0       IBIAS 5u
RIBIAS  IBIAS   0    10meg
CIBIAS  IBIAS   0    1p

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
