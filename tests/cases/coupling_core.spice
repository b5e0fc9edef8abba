* coupling_core.spice: hand-written stand-in for an extracted core, one
* unit a bit, the bridge, the half-step plate, a coupling capacitor from a
* lower switch driver into bit 8 and one from the half-step plate into X.
* Y swings 0.4 V x 49 / 7.79^2 = 0.322984 V, so the error is
* (0.2 fF x 1.98 V + 0.1 fF x 0.322984 V) / 1.28 fC = 0.334608 LSB
.subckt padtrim_core VDD VSS VREFP VREFN X Y FB D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10
+ FLT TERM T0 T1 T2 T3 TH RSTX RSTY
X0 X b5 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X1 X b6 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X2 X b7 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X3 X b8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X4 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X5 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X6 Y b0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X7 Y bt sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X8 X Y sky130_fd_pr__cap_mim_m3_1 w=7.79 l=7.79
X9 xs5_hon D5 b5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 tch VSS sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
C0 xs5_hon b8 0.2f
C3 tch X 0.1f
C1 X VSS 150f
C2 b8 VSS 3.1f
C4 tch VSS 2.4f
.ends padtrim_core
