padtrim core testbench

* ----------------------------------------------------------------------------
* core.sp    core span, bit weights, carry trim, half step, droop
* ----------------------------------------------------------------------------

.include circuit/padtrim_core.spice

* The default tolerance blurs the 190 uV step of bit 0, and the default
* gmin puts 1 pA per volt on each junction at X and Y, more than they leak.
.option reltol=1e-4 gmin=1e-15

* X at full scale, where FB is taken for the full-scale hold
.param xfs = 0.587

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------

Vvdd   VDD    0 PWL(0 0 50n 0 250n {vdd})

Vrefp  refp_s 0     0.6
Rrefp  refp_s VREFP 50
Crefp  VREFP  0     1n
Vrefn  refn_s 0     0.2
Rrefn  refn_s VREFN 50
Crefn  VREFN  0     1n

* ----------------------------------------------------------------------------
* Core and loads
* ----------------------------------------------------------------------------

Xcore  VDD 0 VREFP VREFN X Y FB D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 FLT TERM
+      T0 T1 T2 T3 TH RSTX RSTY padtrim_core
* route from the core's edge to the buffer input, as in the channel
Cxroute X 0 15f

* Buffer gate load. Its far end steps by 1 V once, which puts exactly
* 30 fC on X and gives the capacitances of X and Y.
Cgate  X      probe 30f
Vprobe probe  0     PWL(0 0 35800n 0 35801n 1)

* divider tap, about 50 kOhm, kept at the level of X as the buffer would
Vfb    fb_s   0     PWL(0 0.2 36500n 0.2 36600n {xfs} 57500n {xfs} 57600n 0.2)
Rfb    fb_s   FB    50k

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* 0.5 us   calibration, FLT and state A, X and Y reset
* 1.5 us   trim codes 0 to 15, 0.8 us each: X reset and trim step, A to B
*          at 200 ns, X reset, B to A at 600 ns
* 14.3 us  normal reset at trim 7, bits 0 to 4, TERM, full scale
* 22.0 us  normal reset at trim 8, every bit, TERM, full scale, probe
* 36.4 us  hold at code 2047
* 57.4 us  hold at code 31
* 78.4 us  calibration at trim 8, FLT and state A, X and Y reset
* 79.4 us  two slots as in the sweep, the second with the half-step plate
*          on Y from its X reset to the next one

Vd0    d0_s 0 PWL(0 0 500n 0 501n {vdd} 1700n {vdd} 1701n 0 2100n 0 2101n {vdd}
+ 2500n {vdd} 2501n 0 2900n 0 2901n {vdd} 3300n {vdd} 3301n 0 3700n 0
+ 3701n {vdd} 4100n {vdd} 4101n 0 4500n 0 4501n {vdd} 4900n {vdd}
+ 4901n 0 5300n 0 5301n {vdd} 5700n {vdd} 5701n 0 6100n 0 6101n {vdd}
+ 6500n {vdd} 6501n 0 6900n 0 6901n {vdd} 7300n {vdd} 7301n 0 7700n 0
+ 7701n {vdd} 8100n {vdd} 8101n 0 8500n 0 8501n {vdd} 8900n {vdd}
+ 8901n 0 9300n 0 9301n {vdd} 9700n {vdd} 9701n 0 10100n 0
+ 10101n {vdd} 10500n {vdd} 10501n 0 10900n 0 10901n {vdd}
+ 11300n {vdd} 11301n 0 11700n 0 11701n {vdd} 12100n {vdd} 12101n 0
+ 12500n 0 12501n {vdd} 12900n {vdd} 12901n 0 13300n 0 13301n {vdd}
+ 13700n {vdd} 13701n 0 14100n 0 14101n {vdd} 14350n {vdd} 14351n 0
+ 15000n 0 15001n {vdd} 15500n {vdd} 15501n 0 21000n 0 21001n {vdd}
+ 21500n {vdd} 21501n 0 22700n 0 22701n {vdd} 23200n {vdd} 23201n 0
+ 34700n 0 34701n {vdd} 35200n {vdd} 35201n 0 36400n 0 36401n {vdd}
+ 79600n {vdd} 79601n 0 80000n 0 80001n {vdd} 80400n {vdd} 80401n 0
+ 80800n 0 80801n {vdd})
Rd0    d0_s D0   50

Vd1    d1_s 0 PWL(0 0 500n 0 501n {vdd} 1700n {vdd} 1701n 0 2100n 0 2101n {vdd}
+ 2500n {vdd} 2501n 0 2900n 0 2901n {vdd} 3300n {vdd} 3301n 0 3700n 0
+ 3701n {vdd} 4100n {vdd} 4101n 0 4500n 0 4501n {vdd} 4900n {vdd}
+ 4901n 0 5300n 0 5301n {vdd} 5700n {vdd} 5701n 0 6100n 0 6101n {vdd}
+ 6500n {vdd} 6501n 0 6900n 0 6901n {vdd} 7300n {vdd} 7301n 0 7700n 0
+ 7701n {vdd} 8100n {vdd} 8101n 0 8500n 0 8501n {vdd} 8900n {vdd}
+ 8901n 0 9300n 0 9301n {vdd} 9700n {vdd} 9701n 0 10100n 0
+ 10101n {vdd} 10500n {vdd} 10501n 0 10900n 0 10901n {vdd}
+ 11300n {vdd} 11301n 0 11700n 0 11701n {vdd} 12100n {vdd} 12101n 0
+ 12500n 0 12501n {vdd} 12900n {vdd} 12901n 0 13300n 0 13301n {vdd}
+ 13700n {vdd} 13701n 0 14100n 0 14101n {vdd} 14350n {vdd} 14351n 0
+ 16000n 0 16001n {vdd} 16500n {vdd} 16501n 0 21000n 0 21001n {vdd}
+ 21500n {vdd} 21501n 0 23700n 0 23701n {vdd} 24200n {vdd} 24201n 0
+ 34700n 0 34701n {vdd} 35200n {vdd} 35201n 0 36400n 0 36401n {vdd}
+ 79600n {vdd} 79601n 0 80000n 0 80001n {vdd} 80400n {vdd} 80401n 0
+ 80800n 0 80801n {vdd})
Rd1    d1_s D1   50

Vd2    d2_s 0 PWL(0 0 500n 0 501n {vdd} 1700n {vdd} 1701n 0 2100n 0 2101n {vdd}
+ 2500n {vdd} 2501n 0 2900n 0 2901n {vdd} 3300n {vdd} 3301n 0 3700n 0
+ 3701n {vdd} 4100n {vdd} 4101n 0 4500n 0 4501n {vdd} 4900n {vdd}
+ 4901n 0 5300n 0 5301n {vdd} 5700n {vdd} 5701n 0 6100n 0 6101n {vdd}
+ 6500n {vdd} 6501n 0 6900n 0 6901n {vdd} 7300n {vdd} 7301n 0 7700n 0
+ 7701n {vdd} 8100n {vdd} 8101n 0 8500n 0 8501n {vdd} 8900n {vdd}
+ 8901n 0 9300n 0 9301n {vdd} 9700n {vdd} 9701n 0 10100n 0
+ 10101n {vdd} 10500n {vdd} 10501n 0 10900n 0 10901n {vdd}
+ 11300n {vdd} 11301n 0 11700n 0 11701n {vdd} 12100n {vdd} 12101n 0
+ 12500n 0 12501n {vdd} 12900n {vdd} 12901n 0 13300n 0 13301n {vdd}
+ 13700n {vdd} 13701n 0 14100n 0 14101n {vdd} 14350n {vdd} 14351n 0
+ 17000n 0 17001n {vdd} 17500n {vdd} 17501n 0 21000n 0 21001n {vdd}
+ 21500n {vdd} 21501n 0 24700n 0 24701n {vdd} 25200n {vdd} 25201n 0
+ 34700n 0 34701n {vdd} 35200n {vdd} 35201n 0 36400n 0 36401n {vdd}
+ 79600n {vdd} 79601n 0 80000n 0 80001n {vdd} 80400n {vdd} 80401n 0
+ 80800n 0 80801n {vdd})
Rd2    d2_s D2   50

Vd3    d3_s 0 PWL(0 0 500n 0 501n {vdd} 1700n {vdd} 1701n 0 2100n 0 2101n {vdd}
+ 2500n {vdd} 2501n 0 2900n 0 2901n {vdd} 3300n {vdd} 3301n 0 3700n 0
+ 3701n {vdd} 4100n {vdd} 4101n 0 4500n 0 4501n {vdd} 4900n {vdd}
+ 4901n 0 5300n 0 5301n {vdd} 5700n {vdd} 5701n 0 6100n 0 6101n {vdd}
+ 6500n {vdd} 6501n 0 6900n 0 6901n {vdd} 7300n {vdd} 7301n 0 7700n 0
+ 7701n {vdd} 8100n {vdd} 8101n 0 8500n 0 8501n {vdd} 8900n {vdd}
+ 8901n 0 9300n 0 9301n {vdd} 9700n {vdd} 9701n 0 10100n 0
+ 10101n {vdd} 10500n {vdd} 10501n 0 10900n 0 10901n {vdd}
+ 11300n {vdd} 11301n 0 11700n 0 11701n {vdd} 12100n {vdd} 12101n 0
+ 12500n 0 12501n {vdd} 12900n {vdd} 12901n 0 13300n 0 13301n {vdd}
+ 13700n {vdd} 13701n 0 14100n 0 14101n {vdd} 14350n {vdd} 14351n 0
+ 18000n 0 18001n {vdd} 18500n {vdd} 18501n 0 21000n 0 21001n {vdd}
+ 21500n {vdd} 21501n 0 25700n 0 25701n {vdd} 26200n {vdd} 26201n 0
+ 34700n 0 34701n {vdd} 35200n {vdd} 35201n 0 36400n 0 36401n {vdd}
+ 79600n {vdd} 79601n 0 80000n 0 80001n {vdd} 80400n {vdd} 80401n 0
+ 80800n 0 80801n {vdd})
Rd3    d3_s D3   50

Vd4    d4_s 0 PWL(0 0 500n 0 501n {vdd} 1700n {vdd} 1701n 0 2100n 0 2101n {vdd}
+ 2500n {vdd} 2501n 0 2900n 0 2901n {vdd} 3300n {vdd} 3301n 0 3700n 0
+ 3701n {vdd} 4100n {vdd} 4101n 0 4500n 0 4501n {vdd} 4900n {vdd}
+ 4901n 0 5300n 0 5301n {vdd} 5700n {vdd} 5701n 0 6100n 0 6101n {vdd}
+ 6500n {vdd} 6501n 0 6900n 0 6901n {vdd} 7300n {vdd} 7301n 0 7700n 0
+ 7701n {vdd} 8100n {vdd} 8101n 0 8500n 0 8501n {vdd} 8900n {vdd}
+ 8901n 0 9300n 0 9301n {vdd} 9700n {vdd} 9701n 0 10100n 0
+ 10101n {vdd} 10500n {vdd} 10501n 0 10900n 0 10901n {vdd}
+ 11300n {vdd} 11301n 0 11700n 0 11701n {vdd} 12100n {vdd} 12101n 0
+ 12500n 0 12501n {vdd} 12900n {vdd} 12901n 0 13300n 0 13301n {vdd}
+ 13700n {vdd} 13701n 0 14100n 0 14101n {vdd} 14350n {vdd} 14351n 0
+ 19000n 0 19001n {vdd} 19500n {vdd} 19501n 0 21000n 0 21001n {vdd}
+ 21500n {vdd} 21501n 0 26700n 0 26701n {vdd} 27200n {vdd} 27201n 0
+ 34700n 0 34701n {vdd} 35200n {vdd} 35201n 0 36400n 0 36401n {vdd}
+ 79600n {vdd} 79601n 0 80000n 0 80001n {vdd} 80400n {vdd} 80401n 0
+ 80800n 0 80801n {vdd})
Rd4    d4_s D4   50

Vd5    d5_s 0 PWL(0 0 1700n 0 1701n {vdd} 2100n {vdd} 2101n 0 2500n 0 2501n {vdd}
+ 2900n {vdd} 2901n 0 3300n 0 3301n {vdd} 3700n {vdd} 3701n 0 4100n 0
+ 4101n {vdd} 4500n {vdd} 4501n 0 4900n 0 4901n {vdd} 5300n {vdd}
+ 5301n 0 5700n 0 5701n {vdd} 6100n {vdd} 6101n 0 6500n 0 6501n {vdd}
+ 6900n {vdd} 6901n 0 7300n 0 7301n {vdd} 7700n {vdd} 7701n 0 8100n 0
+ 8101n {vdd} 8500n {vdd} 8501n 0 8900n 0 8901n {vdd} 9300n {vdd}
+ 9301n 0 9700n 0 9701n {vdd} 10100n {vdd} 10101n 0 10500n 0
+ 10501n {vdd} 10900n {vdd} 10901n 0 11300n 0 11301n {vdd}
+ 11700n {vdd} 11701n 0 12100n 0 12101n {vdd} 12500n {vdd} 12501n 0
+ 12900n 0 12901n {vdd} 13300n {vdd} 13301n 0 13700n 0 13701n {vdd}
+ 14100n {vdd} 14101n 0 21000n 0 21001n {vdd} 21500n {vdd} 21501n 0
+ 27700n 0 27701n {vdd} 28200n {vdd} 28201n 0 34700n 0 34701n {vdd}
+ 35200n {vdd} 35201n 0 36400n 0 36401n {vdd} 57400n {vdd} 57401n 0
+ 79600n 0 79601n {vdd} 80000n {vdd} 80001n 0 80400n 0 80401n {vdd}
+ 80800n {vdd} 80801n 0)
Rd5    d5_s D5   50

Vd6    d6_s 0 PWL(0 0 21000n 0 21001n {vdd} 21500n {vdd} 21501n 0 28700n 0
+ 28701n {vdd} 29200n {vdd} 29201n 0 34700n 0 34701n {vdd}
+ 35200n {vdd} 35201n 0 36400n 0 36401n {vdd} 57400n {vdd} 57401n 0)
Rd6    d6_s D6   50

Vd7    d7_s 0 PWL(0 0 21000n 0 21001n {vdd} 21500n {vdd} 21501n 0 29700n 0
+ 29701n {vdd} 30200n {vdd} 30201n 0 34700n 0 34701n {vdd}
+ 35200n {vdd} 35201n 0 36400n 0 36401n {vdd} 57400n {vdd} 57401n 0)
Rd7    d7_s D7   50

Vd8    d8_s 0 PWL(0 0 21000n 0 21001n {vdd} 21500n {vdd} 21501n 0 30700n 0
+ 30701n {vdd} 31200n {vdd} 31201n 0 34700n 0 34701n {vdd}
+ 35200n {vdd} 35201n 0 36400n 0 36401n {vdd} 57400n {vdd} 57401n 0)
Rd8    d8_s D8   50

Vd9    d9_s 0 PWL(0 0 21000n 0 21001n {vdd} 21500n {vdd} 21501n 0 31700n 0
+ 31701n {vdd} 32200n {vdd} 32201n 0 34700n 0 34701n {vdd}
+ 35200n {vdd} 35201n 0 36400n 0 36401n {vdd} 57400n {vdd} 57401n 0)
Rd9    d9_s D9   50

Vd10   d10_s 0 PWL(0 0 21000n 0 21001n {vdd} 21500n {vdd} 21501n 0 32700n 0
+ 32701n {vdd} 33200n {vdd} 33201n 0 34700n 0 34701n {vdd}
+ 35200n {vdd} 35201n 0 36400n 0 36401n {vdd} 57400n {vdd} 57401n 0)
Rd10   d10_s D10  50

Vflt   flt_s 0 PWL(0 0 500n 0 501n {vdd} 14350n {vdd} 14351n 0 78400n 0 78401n {vdd})
Rflt   flt_s FLT  50

Vterm  term_s 0 PWL(0 0 500n 0 501n {vdd} 1700n {vdd} 1701n 0 2100n 0 2101n {vdd}
+ 2500n {vdd} 2501n 0 2900n 0 2901n {vdd} 3300n {vdd} 3301n 0 3700n 0
+ 3701n {vdd} 4100n {vdd} 4101n 0 4500n 0 4501n {vdd} 4900n {vdd}
+ 4901n 0 5300n 0 5301n {vdd} 5700n {vdd} 5701n 0 6100n 0 6101n {vdd}
+ 6500n {vdd} 6501n 0 6900n 0 6901n {vdd} 7300n {vdd} 7301n 0 7700n 0
+ 7701n {vdd} 8100n {vdd} 8101n 0 8500n 0 8501n {vdd} 8900n {vdd}
+ 8901n 0 9300n 0 9301n {vdd} 9700n {vdd} 9701n 0 10100n 0
+ 10101n {vdd} 10500n {vdd} 10501n 0 10900n 0 10901n {vdd}
+ 11300n {vdd} 11301n 0 11700n 0 11701n {vdd} 12100n {vdd} 12101n 0
+ 12500n 0 12501n {vdd} 12900n {vdd} 12901n 0 13300n 0 13301n {vdd}
+ 13700n {vdd} 13701n 0 14100n 0 14101n {vdd} 14350n {vdd} 14351n 0
+ 20000n 0 20001n {vdd} 20500n {vdd} 20501n 0 33700n 0 33701n {vdd}
+ 34200n {vdd} 34201n 0 78400n 0 78401n {vdd} 79600n {vdd} 79601n 0
+ 80000n 0 80001n {vdd} 80400n {vdd} 80401n 0 80800n 0 80801n {vdd})
Rterm  term_s TERM 50

Vt0    t0_s 0 PWL(0 0 2320n 0 2321n {vdd} 3120n {vdd} 3121n 0 3920n 0 3921n {vdd}
+ 4720n {vdd} 4721n 0 5520n 0 5521n {vdd} 6320n {vdd} 6321n 0 7120n 0
+ 7121n {vdd} 7920n {vdd} 7921n 0 8720n 0 8721n {vdd} 9520n {vdd}
+ 9521n 0 10320n 0 10321n {vdd} 11120n {vdd} 11121n 0 11920n 0
+ 11921n {vdd} 12720n {vdd} 12721n 0 13520n 0 13521n {vdd}
+ 22050n {vdd} 22051n 0)
Rt0    t0_s T0   50

Vt1    t1_s 0 PWL(0 0 3120n 0 3121n {vdd} 4720n {vdd} 4721n 0 6320n 0 6321n {vdd}
+ 7920n {vdd} 7921n 0 9520n 0 9521n {vdd} 11120n {vdd} 11121n 0
+ 12720n 0 12721n {vdd} 22050n {vdd} 22051n 0)
Rt1    t1_s T1   50

Vt2    t2_s 0 PWL(0 0 4720n 0 4721n {vdd} 7920n {vdd} 7921n 0 11120n 0 11121n {vdd}
+ 22050n {vdd} 22051n 0)
Rt2    t2_s T2   50

Vt3    t3_s 0 PWL(0 0 7920n 0 7921n {vdd} 14350n {vdd} 14351n 0 22050n 0 22051n {vdd})
Rt3    t3_s T3   50

* half-step plate on Y for the P comparison of the second closing slot only
Vth    th_s 0 PWL(0 0 80220n 0 80221n {vdd} 80620n {vdd} 80621n 0)
Rth    th_s TH   50

Vrstx  rstx_s 0 PWL(0 0 500n 0 501n {vdd} 1100n {vdd} 1101n 0 1500n 0 1501n {vdd}
+ 1600n {vdd} 1601n 0 1900n 0 1901n {vdd} 2000n {vdd} 2001n 0 2300n 0
+ 2301n {vdd} 2400n {vdd} 2401n 0 2700n 0 2701n {vdd} 2800n {vdd}
+ 2801n 0 3100n 0 3101n {vdd} 3200n {vdd} 3201n 0 3500n 0 3501n {vdd}
+ 3600n {vdd} 3601n 0 3900n 0 3901n {vdd} 4000n {vdd} 4001n 0 4300n 0
+ 4301n {vdd} 4400n {vdd} 4401n 0 4700n 0 4701n {vdd} 4800n {vdd}
+ 4801n 0 5100n 0 5101n {vdd} 5200n {vdd} 5201n 0 5500n 0 5501n {vdd}
+ 5600n {vdd} 5601n 0 5900n 0 5901n {vdd} 6000n {vdd} 6001n 0 6300n 0
+ 6301n {vdd} 6400n {vdd} 6401n 0 6700n 0 6701n {vdd} 6800n {vdd}
+ 6801n 0 7100n 0 7101n {vdd} 7200n {vdd} 7201n 0 7500n 0 7501n {vdd}
+ 7600n {vdd} 7601n 0 7900n 0 7901n {vdd} 8000n {vdd} 8001n 0 8300n 0
+ 8301n {vdd} 8400n {vdd} 8401n 0 8700n 0 8701n {vdd} 8800n {vdd}
+ 8801n 0 9100n 0 9101n {vdd} 9200n {vdd} 9201n 0 9500n 0 9501n {vdd}
+ 9600n {vdd} 9601n 0 9900n 0 9901n {vdd} 10000n {vdd} 10001n 0
+ 10300n 0 10301n {vdd} 10400n {vdd} 10401n 0 10700n 0 10701n {vdd}
+ 10800n {vdd} 10801n 0 11100n 0 11101n {vdd} 11200n {vdd} 11201n 0
+ 11500n 0 11501n {vdd} 11600n {vdd} 11601n 0 11900n 0 11901n {vdd}
+ 12000n {vdd} 12001n 0 12300n 0 12301n {vdd} 12400n {vdd} 12401n 0
+ 12700n 0 12701n {vdd} 12800n {vdd} 12801n 0 13100n 0 13101n {vdd}
+ 13200n {vdd} 13201n 0 13500n 0 13501n {vdd} 13600n {vdd} 13601n 0
+ 13900n 0 13901n {vdd} 14000n {vdd} 14001n 0 14300n 0 14301n {vdd}
+ 14800n {vdd} 14801n 0 22000n 0 22001n {vdd} 22500n {vdd} 22501n 0
+ 78400n 0 78401n {vdd} 79000n {vdd} 79001n 0 79400n 0 79401n {vdd}
+ 79500n {vdd} 79501n 0 79800n 0 79801n {vdd} 79900n {vdd} 79901n 0
+ 80200n 0 80201n {vdd} 80300n {vdd} 80301n 0 80600n 0 80601n {vdd}
+ 80700n {vdd} 80701n 0)
Rrstx  rstx_s RSTX 50

Vrsty  rsty_s 0 PWL(0 0 500n 0 501n {vdd} 1000n {vdd} 1001n 0 14300n 0 14301n {vdd}
+ 14700n {vdd} 14701n 0 22000n 0 22001n {vdd} 22400n {vdd} 22401n 0
+ 78400n 0 78401n {vdd} 78900n {vdd} 78901n 0)
Rrsty  rsty_s RSTY 50

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(X) v(Y)

.control
tran 10n 81u 0 100n
linearize v(X) v(Y)
let vx = v(X)
let vy = v(Y)

* Every sample lies on the 10 ns grid, so an index is the time in 10 ns.
* Samples are taken 190 ns or 490 ns after an edge, once the reference
* pins (50 Ohm, 1 nF) have settled.

* carry error at X per trim code, P and N
let errp = vector(16)
let errn = vector(16)
let k = 0
while k < 16
  let i = 150 + 80*k
  let errp[k] = vx[i+39] - vx[i+19]
  let errn[k] = vx[i+79] - vx[i+59]
  let k = k + 1
end

* endpoints at trim 7 and trim 8
let lsb7 = (vx[2149] - vx[2099])/2047
let lsb8 = (vx[3519] - vx[3469])/2047

* The lower bits move X 32 times less than Y, so they are read at Y and
* scaled by the X to Y ratio of the bit 4 step.
let r7 = (vx[1949] - vx[1899])/(vy[1949] - vy[1899])
let r8 = (vx[2719] - vx[2669])/(vy[2719] - vy[2669])
let low7 = vector(6)
let low8 = vector(6)
let up8 = vector(6)
let j = 0
while j < 6
  let i = 1500 + 100*j
  let low7[j] = r7*(vy[i+49] - vy[i-1])/lsb7
  let j = j + 1
end
let j = 0
while j < 12
  let i = 2270 + 100*j
  if j < 5
    let low8[j] = r8*(vy[i+49] - vy[i-1])/lsb8
  else
    if j < 11
      let up8[j-5] = (vx[i+49] - vx[i-1])/lsb8
    else
      let low8[5] = r8*(vy[i+49] - vy[i-1])/lsb8
    end
  end
  let j = j + 1
end

* inverse capacitance matrix from the probe, then its inverse
let m11 = (vx[3629] - vx[3579])/30e-15
let m12 = (vy[3629] - vy[3579])/30e-15
let m22 = m12/r8
let det = m11*m22 - m12*m12
let c11 = m22/det
let c12 = -m12/det
let c22 = m11/det

* droop over 20 us, and the currents into X and Y that cause it
let dxfs = vx[5739] - vx[3739]
let dyfs = vy[5739] - vy[3739]
let dxlo = vx[7839] - vx[5839]
let dylo = vy[7839] - vy[5839]
let ixfs = (c11*dxfs + c12*dyfs)/20e-6
let iyfs = (c12*dxfs + c22*dyfs)/20e-6
let ixlo = (c11*dxlo + c12*dylo)/20e-6
let iylo = (c12*dxlo + c22*dylo)/20e-6

* range of Y while it floats
let ymin = vecmin(vy[105,1429])
let ymax = vecmax(vy[105,1429])
let yw = vy[1475,2199]
if vecmin(yw) < ymin
  let ymin = vecmin(yw)
end
if vecmax(yw) > ymax
  let ymax = vecmax(yw)
end
let yw = vy[2245,7839]
if vecmin(yw) < ymin
  let ymin = vecmin(yw)
end
if vecmax(yw) > ymax
  let ymax = vecmax(yw)
end
let yw = vy[7895,8099]
if vecmin(yw) < ymin
  let ymin = vecmin(yw)
end
if vecmax(yw) > ymax
  let ymax = vecmax(yw)
end

* half-step plate at trim 8, against a slot without it
let errref = vx[7979] - vx[7959]
let errhalf = vx[8059] - vx[8039]
let v = 1e3*errref
echo "cal_err_p8_closing_mv = $&v"
let v = 1e3*(errhalf - errref)
echo "half_step_mv = $&v"

* The P error rises through zero with the code, the N error falls.
let np = mean(errp lt 0)*16
let nn = mean(errn gt 0)*16
if np > 0 & np < 16 & nn > 0 & nn < 16
  let kp = np - 1
  let balance = kp - errp[kp]/(errp[kp+1] - errp[kp])
  let kn = nn - 1
  let balancen = kn - errn[kn]/(errn[kn+1] - errn[kn])
  let calstep = 1e3*(errp[kp+1] - errp[kp])

  * weights at the balance code, between trim 7 and trim 8
  let f = balance - 7
  let lsb = lsb7 + f*(lsb8 - lsb7)
  let span = 2047*lsb
  let low = (low7*lsb7 + f*(low8*lsb8 - low7*lsb7))/lsb
  let up = up8*lsb8/lsb
  let trimstep = 6*mean(low7*lsb7 - low8*lsb8)/lsb

  let v = 1e6*lsb
  echo "span_x_v = $&span"
  echo "lsb_x_uv = $&v"
  let v = low[0]
  echo "bit_w0_lsb = $&v"
  let v = low[1]
  echo "bit_w1_lsb = $&v"
  let v = low[2]
  echo "bit_w2_lsb = $&v"
  let v = low[3]
  echo "bit_w3_lsb = $&v"
  let v = low[4]
  echo "bit_w4_lsb = $&v"
  let v = up[0]
  echo "bit_w5_lsb = $&v"
  let v = up[1]
  echo "bit_w6_lsb = $&v"
  let v = up[2]
  echo "bit_w7_lsb = $&v"
  let v = up[3]
  echo "bit_w8_lsb = $&v"
  let v = up[4]
  echo "bit_w9_lsb = $&v"
  let v = up[5]
  echo "bit_w10_lsb = $&v"
  let v = low[5]
  echo "term_w_lsb = $&v"

  let v = 1e3*errp[0]
  echo "cal_err_p0_mv = $&v"
  let v = 1e3*errp[2]
  echo "cal_err_p2_mv = $&v"
  let v = 1e3*errp[4]
  echo "cal_err_p4_mv = $&v"
  let v = 1e3*errp[6]
  echo "cal_err_p6_mv = $&v"
  let v = 1e3*errp[7]
  echo "cal_err_p7_mv = $&v"
  let v = 1e3*errp[8]
  echo "cal_err_p8_mv = $&v"
  let v = 1e3*errp[10]
  echo "cal_err_p10_mv = $&v"
  let v = 1e3*errp[12]
  echo "cal_err_p12_mv = $&v"
  let v = 1e3*errp[15]
  echo "cal_err_p15_mv = $&v"
  echo "balance_code = $&balance"
  echo "balance_code_n = $&balancen"
  echo "cal_step_mv = $&calstep"
  echo "trim_step_lsb = $&trimstep"

  * The plate moves polarity P's crossing down by its step over the code
  * step there.
  let v = (errhalf - errref)/(errp[kp+1] - errp[kp])
  echo "half_shift_code = $&v"
else
  echo "error: the carry error has no zero between trim codes 0 and 15"
end

let v = 1e12/m11
echo "cx_pf = $&v"
let v = 1e6*dxfs
echo "droop_x_fs_uv = $&v"
let v = 1e12*ixfs
echo "leak_x_fs_pa = $&v"
let v = 1e6*dyfs
echo "droop_y_fs_uv = $&v"
let v = 1e12*iyfs
echo "leak_y_fs_pa = $&v"
let v = 1e6*dxlo
echo "droop_x_c31_uv = $&v"
let v = 1e12*ixlo
echo "leak_x_c31_pa = $&v"
let v = 1e6*dylo
echo "droop_y_c31_uv = $&v"
let v = 1e12*iylo
echo "leak_y_c31_pa = $&v"
echo "y_min_v = $&ymin"
echo "y_max_v = $&ymax"
.endc

.end
