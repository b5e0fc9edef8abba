* ============================================================================
* padtrim_top.spice    analog group with its logic
* ============================================================================

.subckt padtrim_top VDD VSS VREFP VREFN IBIAS CLK RST_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10
+ ADDR0 ADDR1 WE REFRESH TEST TEST_CMP TRIM_FORCE0 TRIM_FORCE1 TRIM_FORCE2 TRIM_FORCE3
+ OUT ATEST DONE CAL_FAIL COMP_OUT

Xlogic  VDD VSS CLK RST_N
+       CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10
+       ADDR0 ADDR1 WE REFRESH TEST TEST_CMP TRIM_FORCE0 TRIM_FORCE1 TRIM_FORCE2 TRIM_FORCE3
+       COMP
+       D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 FLT TERM T0 T1 T2 T3 TH RSTX RSTY SEL
+       TRACK STROBE ATEST_EN DONE CAL_FAIL COMP_OUT
+       padtrim_logic

Xanalog VDD VSS VREFP VREFN IBIAS OUT ATEST
+       D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 FLT TERM T0 T1 T2 T3 TH RSTX RSTY SEL
+       TRACK STROBE ATEST_EN COMP
+       padtrim_analog

.ends padtrim_top
