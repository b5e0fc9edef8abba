padtrim array: bit weights, parasitics and leakage of the top plates

* ============================================================================
* array.sp    small-signal weights and top-plate leakage of one channel
* ============================================================================

.include circuit/padtrim_channel.spice

.options gmin=1e-15
.csparam vdd_level = {vdd}

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------

* VREFP carries the 1 V test signal, so a plate switched high moves by 1 V
* and every weight reads as a fraction of the plate swing
VVDD    VDD_SRC 0    {vdd}
RVDD    VDD_SRC VDD  0.5
CVDD    VDD     0    10n
VVREFP  VREFP_SRC 0  dc 0.6 ac 1
RVREFP  VREFP_SRC VREFP 50
CVREFP  VREFP   0    1n
VVREFN  VREFN_SRC 0  0.2
RVREFN  VREFN_SRC VREFN 50
CVREFN  VREFN   0    1n
IIBIAS  0       IBIAS 5u
RIBIAS  IBIAS   0    10meg
CIBIAS  IBIAS   0    1p

* ----------------------------------------------------------------------------
* Switch controls, 50 Ohm each
* ----------------------------------------------------------------------------

VD0     D0_SRC   0   0
RD0     D0_SRC   D0   50
VD1     D1_SRC   0   0
RD1     D1_SRC   D1   50
VD2     D2_SRC   0   0
RD2     D2_SRC   D2   50
VD3     D3_SRC   0   0
RD3     D3_SRC   D3   50
VD4     D4_SRC   0   0
RD4     D4_SRC   D4   50
VD5     D5_SRC   0   0
RD5     D5_SRC   D5   50
VD6     D6_SRC   0   0
RD6     D6_SRC   D6   50
VD7     D7_SRC   0   0
RD7     D7_SRC   D7   50
VD8     D8_SRC   0   0
RD8     D8_SRC   D8   50
VD9     D9_SRC   0   0
RD9     D9_SRC   D9   50
VD10    D10_SRC  0   0
RD10    D10_SRC  D10  50
VFLT    FLT_SRC  0   0
RFLT    FLT_SRC  FLT  50
VTERM   TERM_SRC 0   0
RTERM   TERM_SRC TERM 50
VT0     T0_SRC   0   0
RT0     T0_SRC   T0   50
VT1     T1_SRC   0   0
RT1     T1_SRC   T1   50
VT2     T2_SRC   0   0
RT2     T2_SRC   T2   50
VT3     T3_SRC   0   0
RT3     T3_SRC   T3   50
VTH     TH_SRC   0   0
RTH     TH_SRC   TH   50
VRSTX   RSTX_SRC 0   0
RRSTX   RSTX_SRC RSTX 50
VRSTY   RSTY_SRC 0   0
RRSTY   RSTY_SRC RSTY 50
VSEL    SEL_SRC  0   0
RSEL    SEL_SRC  SEL  50

* ----------------------------------------------------------------------------
* Channel and its loads
* ----------------------------------------------------------------------------

XCH     VDD 0 VREFP VREFN IBIAS OUT BUS
+       D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 FLT TERM T0 T1 T2 T3 TH RSTX RSTY SEL
+       padtrim_channel
COUT    OUT     0    5p
CBUS    BUS     0    2.6p

* The floating top plates get their operating points through 1 GOhm, which
* at 100 kHz is 400 times the impedance of X and moves no weight by more
* than 1e-6. For the leakage the same resistors drop to 1 Ohm, and the
* current in each holding source is the plate's leakage.
RHX     XCH.X    HOLDX 1g
VHX     HOLDX    0    0.4
RHY     XCH.Y    HOLDY 1g
VHY     HOLDY    0    0.6

* Charge probes: 1 A at 100 kHz into X or Y while VREFP carries no signal
IPX     0        XCH.X dc 0 ac 0
IPY     0        XCH.Y dc 0 ac 0

.control
set noaskquit
let frequency = 100e3

* ----------------------------------------------------------------------------
* Normal operation, trim code 0
* ----------------------------------------------------------------------------

* base: every bit at VREFN, which carries no signal
ac lin 1 100k 100k
let xr = real(v(xch.x))
let yr = real(v(xch.y))
echo "normal_x_base = $&xr"
echo "normal_y_base = $&yr"
destroy all

foreach bit 0 1 2 3 4 5 6 7 8 9 10
  alter vd$bit dc = $&vdd_level
  ac lin 1 100k 100k
  let xr = real(v(xch.x))
  let yr = real(v(xch.y))
  echo "normal_x_b$bit = $&xr"
  echo "normal_y_b$bit = $&yr"
  destroy all
  alter vd$bit dc = 0
end

alter vterm dc = $&vdd_level
ac lin 1 100k 100k
let xr = real(v(xch.x))
let yr = real(v(xch.y))
echo "normal_x_term = $&xr"
echo "normal_y_term = $&yr"
destroy all
alter vterm dc = 0

* ----------------------------------------------------------------------------
* Every trim code, with bit 10 as the probe of Y's load
* ----------------------------------------------------------------------------

* The trim nets couple to one another, so a trim bit adds a little more or
* less to Y depending on the others and each code is measured on its own.
let code = 1
while code le 15
  let rest = code
  foreach trim 0 1 2 3
    let level = vdd_level*(rest - 2*floor(rest/2))
    alter vt$trim dc = $&level
    let rest = floor(rest/2)
  end
  ac lin 1 100k 100k
  let xr = real(v(xch.x))
  let yr = real(v(xch.y))
  echo "trim_x_base_$&code = $&xr"
  echo "trim_y_base_$&code = $&yr"
  destroy all
  alter vd10 dc = $&vdd_level
  ac lin 1 100k 100k
  let xr = real(v(xch.x))
  let yr = real(v(xch.y))
  echo "trim_x_b10_$&code = $&xr"
  echo "trim_y_b10_$&code = $&yr"
  destroy all
  alter vd10 dc = 0
  let code = code + 1
end
foreach trim 0 1 2 3
  alter vt$trim dc = 0
end

* ----------------------------------------------------------------------------
* Half-step plate on Y at trim code 8, bit 10 as the probe
* ----------------------------------------------------------------------------

alter vt3 dc = $&vdd_level
alter vth dc = $&vdd_level
ac lin 1 100k 100k
let xr = real(v(xch.x))
let yr = real(v(xch.y))
echo "half_x_base = $&xr"
echo "half_y_base = $&yr"
destroy all
alter vd10 dc = $&vdd_level
ac lin 1 100k 100k
let xr = real(v(xch.x))
let yr = real(v(xch.y))
echo "half_x_b10 = $&xr"
echo "half_y_b10 = $&yr"
destroy all
alter vd10 dc = 0
alter vth dc = 0
alter vt3 dc = 0

* ----------------------------------------------------------------------------
* Calibration, bits 6 to 10 floating, trim code 0
* ----------------------------------------------------------------------------

alter vflt dc = $&vdd_level
ac lin 1 100k 100k
let xr = real(v(xch.x))
let yr = real(v(xch.y))
echo "calibration_x_base = $&xr"
echo "calibration_y_base = $&yr"
destroy all

foreach bit 4 5
  alter vd$bit dc = $&vdd_level
  ac lin 1 100k 100k
  let xr = real(v(xch.x))
  let yr = real(v(xch.y))
  echo "calibration_x_b$bit = $&xr"
  echo "calibration_y_b$bit = $&yr"
  destroy all
  alter vd$bit dc = 0
end

* state A: bits 0 to 4 and the termination high
foreach bit 0 1 2 3 4
  alter vd$bit dc = $&vdd_level
end
alter vterm dc = $&vdd_level
ac lin 1 100k 100k
let xr = real(v(xch.x))
let yr = real(v(xch.y))
echo "calibration_x_state_a = $&xr"
echo "calibration_y_state_a = $&yr"
destroy all
foreach bit 0 1 2 3 4
  alter vd$bit dc = 0
end
alter vterm dc = 0
alter vflt dc = 0

* ----------------------------------------------------------------------------
* Charge probes, normal operation
* ----------------------------------------------------------------------------

alter vvrefp acmag = 0
alter ipx acmag = 1
ac lin 1 100k 100k
let xi = imag(v(xch.x))
let yi = imag(v(xch.y))
echo "probe_x_x_imag = $&xi"
echo "probe_x_y_imag = $&yi"
destroy all
alter ipx acmag = 0
alter ipy acmag = 1
ac lin 1 100k 100k
let xi = imag(v(xch.x))
let yi = imag(v(xch.y))
echo "probe_y_x_imag = $&xi"
echo "probe_y_y_imag = $&yi"
destroy all
alter ipy acmag = 0
alter vvrefp acmag = 1

* ----------------------------------------------------------------------------
* Leakage into the held top plates
* ----------------------------------------------------------------------------

alter rhx = 1
alter rhy = 1
alter vhx dc = 0.2
op
let leak_x = i(vhx)
let leak_y = i(vhy)
echo "leakage_x_low = $&leak_x"
echo "leakage_y = $&leak_y"
destroy all
alter vhx dc = 0.6
op
let leak_x = i(vhx)
echo "leakage_x_high = $&leak_x"
destroy all
echo "leakage_x_low_level = 0.2"
echo "leakage_x_high_level = 0.6"
.endc

.end
