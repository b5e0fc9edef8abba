* ============================================================================
* dut_mixed.inc    analog group with the event-driven logic view
* ============================================================================

* The logic's gates run in Icarus; each of its ports is a kit cell at
* transistor level, so the analog blocks see real drivers and loads. Net
* names match padtrim_top's, so probes read v(xdut.t0) in both views.

.include build/logic/padtrim_logic_mixed.spice

.model padtrim_logic_adc  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model padtrim_logic_dac  dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model padtrim_logic_core d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/padtrim_logic_cosim.vvp"])

XDUT    VDD 0 VREFP VREFN IBIAS CLK RST_N
+       CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10
+       ADDR0 ADDR1 WE REFRESH TEST TEST_CMP TRIM_FORCE0 TRIM_FORCE1 TRIM_FORCE2 TRIM_FORCE3
+       OUT ATEST DONE CAL_FAIL COMP_OUT
+       padtrim_top_mixed

.subckt padtrim_top_mixed VDD VSS VREFP VREFN IBIAS CLK RST_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10
+ ADDR0 ADDR1 WE REFRESH TEST TEST_CMP TRIM_FORCE0 TRIM_FORCE1 TRIM_FORCE2 TRIM_FORCE3
+ OUT ATEST DONE CAL_FAIL COMP_OUT
Xlogic  VDD VSS CLK RST_N
+       CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10
+       ADDR0 ADDR1 WE REFRESH TEST TEST_CMP TRIM_FORCE0 TRIM_FORCE1 TRIM_FORCE2 TRIM_FORCE3
+       COMP
+       D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 FLT TERM T0 T1 T2 T3 TH RSTX RSTY SEL
+       TRACK STROBE ATEST_EN DONE CAL_FAIL COMP_OUT
+       padtrim_logic_mixed
Xanalog VDD VSS VREFP VREFN IBIAS OUT ATEST
+       D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 FLT TERM T0 T1 T2 T3 TH RSTX RSTY SEL
+       TRACK STROBE ATEST_EN COMP
+       padtrim_analog
.ends padtrim_top_mixed
