* ============================================================================
* dut_transistor.inc    padtrim_top with its logic as transistors
* ============================================================================

.include circuit/padtrim_top.spice

XDUT    VDD 0 VREFP VREFN IBIAS CLK RST_N
+       CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10
+       ADDR0 ADDR1 WE REFRESH TEST TEST_CMP TRIM_FORCE0 TRIM_FORCE1 TRIM_FORCE2 TRIM_FORCE3
+       OUT ATEST DONE CAL_FAIL COMP_OUT
+       padtrim_top
