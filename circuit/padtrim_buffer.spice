* ----------------------------------------------------------------------------
* padtrim_buffer.spice    gain-of-two Miller buffer for the bias line
* ----------------------------------------------------------------------------

.subckt padtrim_buffer VDD VSS IBIAS INP OUT FB

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* IBIAS diode and its copy into the PMOS reference, 5 uA each
xnb   IBIAS IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=2  l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr   bp    IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=2  l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference diode, unit of every PMOS source below
xpr   bp    bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* tail, two units for 10 uA
xpt1  tail  bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt2  tail  bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The pair's n-well goes to VDD, not to tail. The body effect lifts its
* threshold, which keeps the pair saturated down to X = 0.17 V at ff, 85 C.
xpi   o1    INP   tail VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpf   d1    FB    tail VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Mirror load in weak inversion, so d1 sits low enough for the pair at ff, 85 C.
* At 1.62 V the n-well lifts the pair's threshold less, and a 16/1 unit left
* the pair 41 mV from triode at X = 0.17 V, so the unit is 28/1.
* Keep it the same unit as the second stage. Any gap between d1 and o1 turns
* into an offset that grows as the pair nears triode at low X, which showed
* up as 1.5 LSB of INL at ff with a 32/2 mirror.
xnd   d1    d1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xno   o1    d1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* common source, sixteen mirror units for 80 uA, gm2 near 1.4 mS
xn21  OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn22  OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn23  OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn24  OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn25  OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn26  OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn27  OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn28  OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn29  OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn210 OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn211 OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn212 OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn213 OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn214 OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn215 OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn216 OUT   o1    VSS  VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* Current source, sixteen units for 80 uA. It must charge the 5 pF line
* faster than the first stage slews Cc (10 V/us). With eight units it did
* not, the first stage pulled o1 below its operating point, and OUT overshot
* the full-scale step up by 17% at tt and 24% at ff.
xp21  OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp22  OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp23  OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp24  OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp25  OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp26  OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp27  OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp28  OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp29  OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp210 OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp211 OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp212 OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp213 OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp214 OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp215 OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp216 OUT   bp    VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------

* Rz about 9.4 kOhm, well above 1/gm2, so its zero sits in the left half plane
xrz   o1    cz    VSS  sky130_fd_pr__res_high_po w=1.41 l=40

* Cc about 1.0 pF, loop crossover near 5.7 MHz with the divider's one half
xcc   cz    OUT        sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------------

* ten equal units of about 20 kOhm, five above FB and five below
xru1  OUT   u1    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.4
xru2  u1    u2    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.4
xru3  u2    u3    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.4
xru4  u3    u4    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.4
xru5  u4    FB    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.4
xrl1  FB    l1    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.4
xrl2  l1    l2    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.4
xrl3  l2    l3    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.4
xrl4  l3    l4    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.4
xrl5  l4    VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=19.4

* About 0.17 pF across the upper half matches the pair's gate and the poly
* at FB. Without it the FB pole at 50 kOhm costs about 5 degrees at ff.
xcf   OUT   FB         sky130_fd_pr__cap_mim_m3_1 w=9  l=9

.ends padtrim_buffer
