* ============================================================================
* supplies.inc    supply, references and bias current of padtrim
* ============================================================================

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
