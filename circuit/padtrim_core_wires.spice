* ----------------------------------------------------------------------------
* padtrim_core_wires.spice    estimated top-plate parasitics of the core
* ----------------------------------------------------------------------------

* Estimates for the core until it is drawn and extracted. Every share is
* lumped to VSS. The bottom plates need none: in normal operation they are
* driven, and the floating plates of bits 6 to 10 are not ports of the core.

.subckt padtrim_core_wires X Y VSS

* ----------------------------------------------------------------------------
* X, about 200 fF, span about 3% short
* ----------------------------------------------------------------------------

* met4 strap and via4 landing, 2 fF a unit, 63 units and the bridge
Cxstrap  X  VSS  128f
* array edge to buffer input and reset switch, 300 um of met4
Cxroute  X  VSS  30f
* fringe to the grounded dummy ring around bits 6 to 10
Cxring   X  VSS  42f

* ----------------------------------------------------------------------------
* Y, about 150 fF
* ----------------------------------------------------------------------------

* met4 strap and via4 landing, 2 fF a unit, 32 units
Cystrap  Y  VSS  64f
* bridge bottom plate to substrate, 8 x 8 um of met3 with fringe
Cybridge Y  VSS  6f
* Y to the trim switches and reset switch, 400 um of met4
Cyroute  Y  VSS  40f
* fringe to the dummy ring around the lower group
Cyring   Y  VSS  40f

.ends padtrim_core_wires
