* ============================================================================
* padtrim_channel.spice    one DAC channel: array, buffer, bus switch
* ============================================================================

.subckt padtrim_channel VDD VSS VREFP VREFN IBIAS OUT BUS
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 FLT TERM T0 T1 T2 T3 TH RSTX RSTY SEL

Xcore   VDD VSS VREFP VREFN X Y FB
+       D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 FLT TERM T0 T1 T2 T3 TH RSTX RSTY
+       padtrim_core
Xbuffer VDD VSS IBIAS X OUT FB padtrim_buffer
Xbus    VDD VSS OUT BUS SEL padtrim_busswitch

* Estimated loads of the routes outside the drawn core
CWX     X   VSS 15f
CWOUT   OUT VSS 30f
CWFB    FB  VSS 10f

.ends padtrim_channel
