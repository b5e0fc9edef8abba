* ============================================================================
* padtrim_analog.spice    channel 0, comparator and bus of the group
* ============================================================================

.subckt padtrim_analog VDD VSS VREFP VREFN IBIAS OUT ATEST
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 FLT TERM T0 T1 T2 T3 TH RSTX RSTY SEL
+ TRACK STROBE ATEST_EN COMP

Xch0    VDD VSS VREFP VREFN IBIAS OUT BUS
+       D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 FLT TERM T0 T1 T2 T3 TH RSTX RSTY SEL
+       padtrim_channel

Xcomp   VDD VSS BUS TRACK STROBE COMP padtrim_comparator
Xtest   VDD VSS BUS ATEST ATEST_EN padtrim_busswitch

* Bus switches of channels 1 to 3, held off; their channels' outputs are
* stood in for by VREFP, a low-impedance node in the same range
Xbus1   VDD VSS VREFP BUS VSS padtrim_busswitch
Xbus2   VDD VSS VREFP BUS VSS padtrim_busswitch
Xbus3   VDD VSS VREFP BUS VSS padtrim_busswitch

* Estimated wire loads until drawn
CWBUS   BUS  VSS 100f
CWCOMP  COMP VSS 5f

.ends padtrim_analog
