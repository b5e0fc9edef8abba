* ============================================================================
* padtrim_comparator.spice    tracked-reference double-tail latch comparator
* ============================================================================

.subckt padtrim_comparator VDD VSS INP TRACK STROBE OUT

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------

XTRKBN  track_b     TRACK       VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XTRKBP  track_b     TRACK       VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XTRKN   track_buf   track_b     VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XTRKP   track_buf   track_b     VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSTBBN  strobe_b    STROBE      VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSTBBP  strobe_b    STROBE      VDD     VDD  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XSTBN   strobe_buf  strobe_b    VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSTBP   strobe_buf  strobe_b    VDD     VDD  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* Release delay, 10 ns to 16 ns over the corners from an RC (75 kOhm,
* 0.2 pF). Integration starts only after the tail node and INP have settled
* from the turn-on kick, so the kick leaves no offset.
XDLY1N  delay_a     strobe_buf  VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XDLY1P  delay_a     strobe_buf  VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XDLYR   delay_a     delay_rc    VSS          sky130_fd_pr__res_high_po    w=0.35 l=80
XDLYC   delay_rc    VSS                      sky130_fd_pr__cap_mim_m3_1   w=10   l=10
XDLY2N  delay_b     delay_rc    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XDLY2P  delay_b     delay_rc    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* release_b = nand(strobe_buf, delay_b), late rise and prompt fall of release
XRELP1  release_b   strobe_buf  VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRELP2  release_b   delay_b     VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRELN1  release_b   strobe_buf  rel_mid VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRELN2  rel_mid     delay_b     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRELN   release     release_b   VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRELP   release     release_b   VDD     VDD  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* First-stage control
* ----------------------------------------------------------------------------

* The first stage also runs while TRACK is high, so the hold capacitor
* samples BUS with the input pair's channel charge in place. The same charge
* returns at the strobe and leaves no step on the held node.

* The integration stops at a fixed ramp level, not at the decision. Once a
* ramp reaches the pair's drains the pair leaves saturation, the tail rises
* towards VDD and its channel lifts the floating hold node by 0.1 V or more,
* which the next track does not remove. When the first stage ran until the
* latch had decided, a slow decision did exactly that. After the stop the
* ramps are frozen for the latch and clamp cascodes keep the pair at its
* tracking point, so the held node never sees the decision. A delay cannot
* set the level, since the ramps rise three times as fast at ff as at ss.

* stop detector, precharged until release and tripped by either ramp, which
* freezes the ramps between 0.65 V and 0.7 V at every corner
XDETPC  det         release     VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XDETP   det         ramp_inp    VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
XDETH   det         ramp_hold   VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
XSTOPN  stop        det         VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XSTOPP  stop        det         VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* tail_off = nor(track_buf, strobe_buf), the tail runs in both
XTOFP1  toff_mid    track_buf   VDD     VDD  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XTOFP2  tail_off    strobe_buf  toff_mid VDD sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XTOFN1  tail_off    track_buf   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XTOFN2  tail_off    strobe_buf  VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* cas_on = track or (strobe and not stop): the pair feeds the ramps
XINTP1  int_b       strobe_buf  VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XINTP2  int_b       det         VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XINTN1  int_b       strobe_buf  int_mid VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XINTN2  int_mid     det         VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCONP1  cas_on      track_b     VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCONP2  cas_on      int_b       VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCONN1  cas_on      track_b     con_mid VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCONN2  con_mid     int_b       VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCOFFN  cas_off     cas_on      VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCOFFP  cas_off     cas_on      VDD     VDD  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* clamp_off = nand(strobe_buf, stop): after the stop the pair feeds VSS
XCLMP1  clamp_off   strobe_buf  VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCLMP2  clamp_off   stop        VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCLMN1  clamp_off   strobe_buf  clm_mid VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCLMN2  clm_mid     stop        VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Track switch and hold capacitor
* ----------------------------------------------------------------------------

XTRACK  hold        track_buf   INP     VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* half-width dummy takes back the switch's channel charge
XTRACKD hold        track_b     hold    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
* 2 pF, kT/C of 50 uV at BUS at 85 C
XHOLD1  hold        VSS                      sky130_fd_pr__cap_mim_m3_1   w=22.21 l=22.21
XHOLD2  hold        VSS                      sky130_fd_pr__cap_mim_m3_1   w=22.21 l=22.21

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* triode tail, about 2 x 28 uA at tt
XTAIL   tail        tail_off    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1.25 l=1    ad=0.363 as=0.363 pd=3.08  ps=3.08
* lvt pair for headroom at 0.4 V, 160 um2 for 1.2 mV offset, n-well on VDD
XINP    drain_inp   INP         tail    VDD  sky130_fd_pr__pfet_01v8_lvt  w=160  l=1    ad=46.4  as=46.4  pd=320.6 ps=320.6
XINH    drain_hold  hold        tail    VDD  sky130_fd_pr__pfet_01v8_lvt  w=160  l=1    ad=46.4  as=46.4  pd=320.6 ps=320.6
* Cascodes keep the pair's drains still while the ramps rise, and they open
* with the tail so the tail node does not sag while BUS is held. The pair
* then starts each strobe from nearly its tracking state, which keeps the
* kick into INP small and the offset below 0.1 mV at every corner.
XCASP   ramp_inp    cas_off     drain_inp  VDD  sky130_fd_pr__pfet_01v8_lvt  w=30   l=1    ad=8.7   as=8.7   pd=60.6  ps=60.6
XCASH   ramp_hold   cas_off     drain_hold VDD  sky130_fd_pr__pfet_01v8_lvt  w=30   l=1    ad=8.7   as=8.7   pd=60.6  ps=60.6
* Clamp cascodes, the same devices into VSS, hold the drains at their
* tracking level after the stop while the latch resolves on frozen ramps
XCLPP   VSS         clamp_off   drain_inp  VDD  sky130_fd_pr__pfet_01v8_lvt  w=30   l=1    ad=8.7   as=8.7   pd=60.6  ps=60.6
XCLPH   VSS         clamp_off   drain_hold VDD  sky130_fd_pr__pfet_01v8_lvt  w=30   l=1    ad=8.7   as=8.7   pd=60.6  ps=60.6
* clear sinks the tail current while tracking
XCLRP   ramp_inp    release_b   VSS     VSS  sky130_fd_pr__nfet_01v8      w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XCLRH   ramp_hold   release_b   VSS     VSS  sky130_fd_pr__nfet_01v8      w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
* 1.2 pF each, integration of about 30 ns at tt for the noise budget
XRAMPP  ramp_inp    VSS                      sky130_fd_pr__cap_mim_m3_1   w=24.34 l=24.34
XRAMPH  ramp_hold   VSS                      sky130_fd_pr__cap_mim_m3_1   w=24.34 l=24.34

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

XRSTP   latch_p     release     VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRSTN   latch_n     release     VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* feet start every decision from VDD, so no earlier decision is remembered
XFRSTP  foot_p      release     VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XFRSTN  foot_n      release     VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XUPP    latch_p     latch_n     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XUPN    latch_n     latch_p     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XDNP    latch_p     latch_n     foot_p  VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XDNN    latch_n     latch_p     foot_n  VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* ramp-driven feet, 2 um2 keeps their offset near 0.2 mV at the input
XFOOTP  foot_p      ramp_inp    VSS     VSS  sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XFOOTN  foot_n      ramp_hold   VSS     VSS  sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* equal inverters isolate the latch from the state of the gates behind
XSNSPN  sense_p     latch_p     VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XSNSPP  sense_p     latch_p     VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XSNSNN  sense_n     latch_n     VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XSNSNP  sense_n     latch_n     VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* decision = nor(sense_p, decision_b), decision_b = nor(sense_n, decision)
XSRP1   sr_mid      sense_p     VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSRP2   decision    decision_b  sr_mid  VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSRN1   decision    sense_p     VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XSRN2   decision    decision_b  VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XSRBP1  srb_mid     sense_n     VDD     VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSRBP2  decision_b  decision    srb_mid VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSRBN1  decision_b  sense_n     VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XSRBN2  decision_b  decision    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

XOUTN   OUT         decision_b  VSS     VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XOUTP   OUT         decision_b  VDD     VDD  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends padtrim_comparator
