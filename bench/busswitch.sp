padtrim bus switch: on-resistance over the output range, off leakage

* ============================================================================
* busswitch.sp    on-resistance and off leakage of padtrim_busswitch
* ============================================================================

.include circuit/padtrim_busswitch.spice

* ----------------------------------------------------------------------------
* Supply and enables
* ----------------------------------------------------------------------------

VSWDD    sw_vdd       0            {vdd}

* Enables from the logic's output cells, through 50 Ohm
VSWONEN  sw_on_en_src 0            {vdd}
RSWONEN  sw_on_en_src sw_on_en     50
VSWOFEN  sw_of_en_src 0            0
RSWOFEN  sw_of_en_src sw_of_en     50

* ----------------------------------------------------------------------------
* Switch on: channel output to BUS
* ----------------------------------------------------------------------------

* The channel side is swept through 50 Ohm, and BUS follows it 10 mV lower
* through another 50 Ohm, so the switch carries a small current at every
* level. Its resistance is the drop from A to B over that current.
VSWONA   sw_on_a_src  0            dc 0.8
RSWONA   sw_on_a_src  sw_on_a      50
VSWONB   sw_on_b_src  sw_on_a_src  dc -0.01
RSWONB   sw_on_b_src  sw_on_b      50
XON      sw_vdd 0 sw_on_a sw_on_b sw_on_en padtrim_busswitch

* ----------------------------------------------------------------------------
* Switch off: another channel's output held apart from BUS
* ----------------------------------------------------------------------------

* Channel side at the top of the output range and BUS at the bottom, the
* widest drop that an off switch meets in use
VSWOFA   sw_of_a_src  0            1.2
RSWOFA   sw_of_a_src  sw_of_a      50
VSWOFB   sw_of_b_src  0            0.4
RSWOFB   sw_of_b_src  sw_of_b      50
XOFF     sw_vdd 0 sw_of_a sw_of_b sw_of_en padtrim_busswitch

.control
save v(sw_on_a) v(sw_on_b) i(VSWONB) i(VSWOFB)

* Output range 0.4 V to 1.17 V with a margin each side
dc VSWONA 0.35 1.25 5m

* Current leaves A through the switch and enters VSWONB at its upper node
let ron_kohm = (v(sw_on_a) - v(sw_on_b)) / i(VSWONB) / 1e3
let off_pa   = i(VSWOFB) * 1e12

* BUS sits near 0.4 V whenever the comparator samples it, in calibration
* and in test comparisons; the test pad reads OUT anywhere in its range
meas dc ron_cal_kohm max  ron_kohm from=0.35 to=0.5
meas dc ron_max_kohm max  ron_kohm
meas dc ron_min_kohm min  ron_kohm
meas dc off_leak_pa  find off_pa   at=0.8
.endc

.end
