* ============================================================================
* padtrim_busswitch.spice    transmission gate onto the shared bus
* ============================================================================

.subckt padtrim_busswitch VDD VSS A B EN

* Enable inverter
XMIN   ENB  EN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP   ENB  EN  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* Pass devices, about 1.5 kOhm at 0.8 V and ss so BUS with 2 pF settles in 60 ns
XMN    A    EN  B    VSS  sky130_fd_pr__nfet_01v8  w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMP    A    ENB B    VDD  sky130_fd_pr__pfet_01v8  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

.ends padtrim_busswitch
