* ----------------------------------------------------------------------------
* padtrim_core.spice    split MIM array, bridge, trim bank, switches
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Bottom-plate switch
* ----------------------------------------------------------------------------

* OUT goes to HI for D = 1 and to LO for D = 0, and floats while OFF is
* high. Each enable waits for the other side's NMOS gate to fall, so the
* two transmission gates never conduct together.
.subckt padtrim_core_switch VDD VSS HI LO D OFF OUT wsw=0.42 wph=0.42 wdn=0.42 wdp=0.84
+ nsw=1 nph=1 ndr=1

* data complement
XMi1  db   D    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42
XMi2  db   D    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84   l=0.15 ad=0.2436     as=0.2436     pd=2.26       ps=2.26

* high enable, NOR3
XMh1  h1   db   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.26   l=0.15 ad=0.3654     as=0.3654     pd=3.1        ps=3.1
XMh2  h2   OFF  h1    VDD sky130_fd_pr__pfet_01v8 w=1.26   l=0.15 ad=0.3654     as=0.3654     pd=3.1        ps=3.1
XMh3  eh   lon  h2    VDD sky130_fd_pr__pfet_01v8 w=1.26   l=0.15 ad=0.3654     as=0.3654     pd=3.1        ps=3.1
XMh4  eh   db   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42
XMh5  eh   OFF  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42
XMh6  eh   lon  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42

* high gate drivers, scaled with the gate load, drawn in ndr columns
XMh7  ehb  eh   VSS   VSS sky130_fd_pr__nfet_01v8 w={wdn}  l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58*ndr} ps={2*wdn+0.58*ndr}
XMh8  ehb  eh   VDD   VDD sky130_fd_pr__pfet_01v8 w={wdp}  l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58*ndr} ps={2*wdp+0.58*ndr}
XMh9  hon  ehb  VSS   VSS sky130_fd_pr__nfet_01v8 w={wdn}  l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58*ndr} ps={2*wdn+0.58*ndr}
XMh10 hon  ehb  VDD   VDD sky130_fd_pr__pfet_01v8 w={wdp}  l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58*ndr} ps={2*wdp+0.58*ndr}

* low enable, NOR3
XMl1  l1   D    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.26   l=0.15 ad=0.3654     as=0.3654     pd=3.1        ps=3.1
XMl2  l2   OFF  l1    VDD sky130_fd_pr__pfet_01v8 w=1.26   l=0.15 ad=0.3654     as=0.3654     pd=3.1        ps=3.1
XMl3  el   hon  l2    VDD sky130_fd_pr__pfet_01v8 w=1.26   l=0.15 ad=0.3654     as=0.3654     pd=3.1        ps=3.1
XMl4  el   D    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42
XMl5  el   OFF  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42
XMl6  el   hon  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42

* low gate drivers
XMl7  elb  el   VSS   VSS sky130_fd_pr__nfet_01v8 w={wdn}  l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58*ndr} ps={2*wdn+0.58*ndr}
XMl8  elb  el   VDD   VDD sky130_fd_pr__pfet_01v8 w={wdp}  l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58*ndr} ps={2*wdp+0.58*ndr}
XMl9  lon  elb  VSS   VSS sky130_fd_pr__nfet_01v8 w={wdn}  l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58*ndr} ps={2*wdn+0.58*ndr}
XMl10 lon  elb  VDD   VDD sky130_fd_pr__pfet_01v8 w={wdp}  l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58*ndr} ps={2*wdp+0.58*ndr}

* Transmission gates. The high PMOS is low-Vt because at ss neither
* standard device conducts between about 0.7 V and 0.9 V, which is where
* Y sits while a trim capacitor follows it. They are drawn in nsw and nph
* fingers with OUT on the even strips; past one finger at l = 0.15 the
* generator stretches the pitch, so end strips are 0.31 um and inner ones
* 0.33 um, while at l = 0.35 every strip is 0.29 um. The areas are written
* out on each device because ngspice rejects a .param inside a subcircuit
* that is defined twice, as it is when a bench includes this file and
* signoff supplies the cell as well.
XMs1  OUT  hon  HI    VSS sky130_fd_pr__nfet_01v8 w={wsw}  l=0.15
+ ad={nsw == 1 ? 0.29*wsw : 0.29*wsw/nsw + 0.165*wsw} as={nsw == 1 ? 0.29*wsw : 0.165*wsw}
+ pd={nsw == 1 ? 2*wsw + 0.58 : wsw*(nsw + 2)/nsw + 0.58 + 0.33*nsw} ps={nsw == 1 ? 2*wsw + 0.58 : wsw + 0.33*nsw}
XMs2  OUT  ehb  HI    VDD sky130_fd_pr__pfet_01v8_lvt w={wph} l=0.35
+ ad={0.29*wph*(floor(nph/2) + 1)/nph} as={0.29*wph*ceil(nph/2)/nph}
+ pd={(floor(nph/2) + 1)*(2*wph/nph + 0.58)} ps={ceil(nph/2)*(2*wph/nph + 0.58)}
XMs3  OUT  lon  LO    VSS sky130_fd_pr__nfet_01v8 w={wsw}  l=0.15
+ ad={nsw == 1 ? 0.29*wsw : 0.29*wsw/nsw + 0.165*wsw} as={nsw == 1 ? 0.29*wsw : 0.165*wsw}
+ pd={nsw == 1 ? 2*wsw + 0.58 : wsw*(nsw + 2)/nsw + 0.58 + 0.33*nsw} ps={nsw == 1 ? 2*wsw + 0.58 : wsw + 0.33*nsw}
XMs4  OUT  elb  LO    VDD sky130_fd_pr__pfet_01v8 w={wsw}  l=0.15
+ ad={nsw == 1 ? 0.29*wsw : 0.29*wsw/nsw + 0.165*wsw} as={nsw == 1 ? 0.29*wsw : 0.165*wsw}
+ pd={nsw == 1 ? 2*wsw + 0.58 : wsw*(nsw + 2)/nsw + 0.58 + 0.33*nsw} ps={nsw == 1 ? 2*wsw + 0.58 : wsw + 0.33*nsw}

.ends padtrim_core_switch

* ----------------------------------------------------------------------------
* Reset of X
* ----------------------------------------------------------------------------

* While R is low the middle node is held at FB, which follows X, so the
* device on X sees almost no drain-source voltage and leaks little. The
* guard opens before the series pair closes and closes after it opens.
.subckt padtrim_core_resetx VDD VSS X FB VREFN R

* delayed reset
XMd1  rb   R    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42
XMd2  rb   R    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84   l=0.15 ad=0.2436     as=0.2436     pd=2.26       ps=2.26
XMd3  rs   rb   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42
XMd4  rs   rb   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84   l=0.15 ad=0.2436     as=0.2436     pd=2.26       ps=2.26

* guard enable, NOR2 of R and rs
XMg1  g1   R    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84   l=0.15 ad=0.2436     as=0.2436     pd=2.26       ps=2.26
XMg2  gd   rs   g1    VDD sky130_fd_pr__pfet_01v8 w=0.84   l=0.15 ad=0.2436     as=0.2436     pd=2.26       ps=2.26
XMg3  gd   R    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42
XMg4  gd   rs   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42

* long device on X, under 3 fC of injection, 3 kOhm with XMs2
XMs1  X    rs   mid   VSS sky130_fd_pr__nfet_01v8 w=1      l=0.5  ad=0.29       as=0.29       pd=2.58       ps=2.58
XMs2  mid  rs   VREFN VSS sky130_fd_pr__nfet_01v8 w=1      l=0.15 ad=0.29       as=0.29       pd=2.58       ps=2.58

* guard from FB
XMs3  mid  gd   FB    VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42

.ends padtrim_core_resetx

* ----------------------------------------------------------------------------
* Reset of Y
* ----------------------------------------------------------------------------

.subckt padtrim_core_resety VDD VSS Y VREFP R

* enable and complement
XMd1  rb   R    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42
XMd2  rb   R    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84   l=0.15 ad=0.2436     as=0.2436     pd=2.26       ps=2.26
XMd3  rs   rb   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.1218     as=0.1218     pd=1.42       ps=1.42
XMd4  rs   rb   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84   l=0.15 ad=0.2436     as=0.2436     pd=2.26       ps=2.26

* 5 kOhm on 4 pF at ss, settled well within the 0.4 us reset
XMs1  Y    rs   VREFP VSS sky130_fd_pr__nfet_01v8 w=1.68   l=0.15 ad=0.4872     as=0.4872     pd=3.94       ps=3.94
XMs2  Y    rb   VREFP VDD sky130_fd_pr__pfet_01v8 w=1.68   l=0.15 ad=0.4872     as=0.4872     pd=3.94       ps=3.94

.ends padtrim_core_resety

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

.subckt padtrim_core VDD VSS VREFP VREFN X Y FB D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10
+ FLT TERM T0 T1 T2 T3 TH RSTX RSTY

* upper array, top plates on X
* bit 5
Xu5_00 X b5 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bit 6
Xu6_00 X b6 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu6_01 X b6 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bit 7
Xu7_00 X b7 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu7_01 X b7 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu7_02 X b7 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu7_03 X b7 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bit 8
Xu8_00 X b8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu8_01 X b8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu8_02 X b8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu8_03 X b8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu8_04 X b8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu8_05 X b8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu8_06 X b8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu8_07 X b8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bit 9
Xu9_00 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_01 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_02 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_03 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_04 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_05 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_06 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_07 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_08 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_09 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_10 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_11 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_12 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_13 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_14 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu9_15 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bit 10
Xu10_00 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_01 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_02 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_03 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_04 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_05 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_06 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_07 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_08 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_09 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_10 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_11 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_12 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_13 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_14 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_15 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_16 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_17 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_18 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_19 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_20 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_21 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_22 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_23 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_24 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_25 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_26 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_27 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_28 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_29 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_30 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu10_31 X b10 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* lower array, top plates on Y
* bit 0
Xu0_00 Y b0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bit 1
Xu1_00 Y b1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu1_01 Y b1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bit 2
Xu2_00 Y b2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu2_01 Y b2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu2_02 Y b2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu2_03 Y b2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bit 3
Xu3_00 Y b3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu3_01 Y b3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu3_02 Y b3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu3_03 Y b3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu3_04 Y b3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu3_05 Y b3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu3_06 Y b3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu3_07 Y b3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bit 4
Xu4_00 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_01 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_02 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_03 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_04 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_05 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_06 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_07 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_08 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_09 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_10 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_11 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_12 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_13 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_14 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xu4_15 Y b4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* termination
Xut    Y  bt   sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Bridge, (32 Cu + Cp,Y) / 27.25 with the extracted Cp,Y of about 35 fF,
* so that balance falls near trim code 7.5. Its bottom plate is on Y
* because the trim takes out the parasitics of Y but not those of X.
Xcb    X  Y    sky130_fd_pr__cap_mim_m3_1 w=7.56 l=7.56

* trim t = Cb/2, 2t, 4t and 8t, the larger ones from bridge-sized plates
Xct0   tc0 VSS sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46
Xct1   tc1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.79 l=7.79
Xct2_0 tc2 VSS sky130_fd_pr__cap_mim_m3_1 w=7.79 l=7.79
Xct2_1 tc2 VSS sky130_fd_pr__cap_mim_m3_1 w=7.79 l=7.79
Xct3_0 tc3 VSS sky130_fd_pr__cap_mim_m3_1 w=7.79 l=7.79
Xct3_1 tc3 VSS sky130_fd_pr__cap_mim_m3_1 w=7.79 l=7.79
Xct3_2 tc3 VSS sky130_fd_pr__cap_mim_m3_1 w=7.79 l=7.79
Xct3_3 tc3 VSS sky130_fd_pr__cap_mim_m3_1 w=7.79 l=7.79

* Half-step plate on Y for polarity P's comparisons only, so that the two
* polarities' crossings interleave at half a code. Its switch and route add
* about 7 fF, so the plate is drawn below half the area of t to move P's
* crossing by half a code at balance (0.50 at tt on the extracted core).
Xcth   tch VSS sky130_fd_pr__cap_mim_m3_1 w=3.50 l=3.50

* Bottom-plate switches, 0.84 um a unit, each bit within 40 uV in 8 ns at
* ss. Gates wider than 6.72 um are drawn in 6.72 um fingers, and the bit-10
* drivers in two columns.
Xs0    VDD VSS VREFP VREFN D0   VSS b0   padtrim_core_switch wsw=0.84   wph=0.42   wdn=0.42  wdp=0.84
Xs1    VDD VSS VREFP VREFN D1   VSS b1   padtrim_core_switch wsw=1.68   wph=0.84   wdn=0.42  wdp=0.84
Xs2    VDD VSS VREFP VREFN D2   VSS b2   padtrim_core_switch wsw=3.36   wph=1.68   wdn=0.84  wdp=1.68
Xs3    VDD VSS VREFP VREFN D3   VSS b3   padtrim_core_switch wsw=6.72   wph=3.36   wdn=0.84  wdp=1.68
Xs4    VDD VSS VREFP VREFN D4   VSS b4   padtrim_core_switch wsw=13.44  wph=6.72   wdn=1.68  wdp=3.36  nsw=2
Xs5    VDD VSS VREFP VREFN D5   VSS b5   padtrim_core_switch wsw=0.84   wph=0.42   wdn=0.42  wdp=0.84
Xs6    VDD VSS VREFP VREFN D6   FLT b6   padtrim_core_switch wsw=1.68   wph=0.84   wdn=0.42  wdp=0.84
Xs7    VDD VSS VREFP VREFN D7   FLT b7   padtrim_core_switch wsw=3.36   wph=1.68   wdn=0.84  wdp=1.68
Xs8    VDD VSS VREFP VREFN D8   FLT b8   padtrim_core_switch wsw=6.72   wph=3.36   wdn=0.84  wdp=1.68
Xs9    VDD VSS VREFP VREFN D9   FLT b9   padtrim_core_switch wsw=13.44  wph=6.72   wdn=1.68  wdp=3.36  nsw=2
Xs10   VDD VSS VREFP VREFN D10  FLT b10  padtrim_core_switch wsw=26.88  wph=13.44  wdn=3.36  wdp=6.72  nsw=4 nph=2 ndr=2
Xst    VDD VSS VREFP VREFN TERM VSS bt   padtrim_core_switch wsw=0.84   wph=0.42   wdn=0.42  wdp=0.84

* trim switches, Y for Tk = 1, VREFP for Tk = 0, at most 10 ns at ss
Xsc0   VDD VSS Y     VREFP T0   VSS tc0  padtrim_core_switch wsw=0.42   wph=1
Xsc1   VDD VSS Y     VREFP T1   VSS tc1  padtrim_core_switch wsw=0.42   wph=1
Xsc2   VDD VSS Y     VREFP T2   VSS tc2  padtrim_core_switch wsw=0.84   wph=1
Xsc3   VDD VSS Y     VREFP T3   VSS tc3  padtrim_core_switch wsw=1.68   wph=2
Xsch   VDD VSS Y     VREFP TH   VSS tch  padtrim_core_switch wsw=0.42   wph=1

* top-plate resets
Xrx    VDD VSS X FB VREFN RSTX padtrim_core_resetx
Xry    VDD VSS Y VREFP RSTY padtrim_core_resety

.ends padtrim_core

