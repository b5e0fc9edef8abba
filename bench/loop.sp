* padtrim_buffer loop gain and input range with 5 pF
* ----------------------------------------------------------------------------
* loop.sp    buffer loop gain and input range
* ----------------------------------------------------------------------------

.include circuit/padtrim_buffer.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd    vdd     0       {vdd}

* chip bias network
ibias  0       ibias   dc 5u
rbias  ibias   0       10meg
cbias  ibias   0       1p

* ----------------------------------------------------------------------------
* Array top plate X at mid-scale
* ----------------------------------------------------------------------------

vx     xsrc    0       dc 0.4
rx     xsrc    x       1meg
cx     x       0       6.7p

* ----------------------------------------------------------------------------
* Buffer and its loads
* ----------------------------------------------------------------------------

xdut   vdd 0 ibias x out fb padtrim_buffer

* bias line
cline  out     0       5p

* Estimated wire loads: 40 fF on OUT for the bus-switch junctions and route,
* 15 fF on FB for the X reset-switch guard and route.
cwout  out     0       40f
cwfb   fb      0       15f

* AC probes, zero at DC
iprfb  0       fb      dc 0 ac 1
iprout 0       out     dc 0 ac 0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
save v(out) v(fb)

* The loop closes inside the cell, so no source can be put in series with
* it from here. Two current injections, at FB and then at OUT, give the
* closed-loop impedance matrix Z at the closed-loop operating point. The
* loop gain is the return ratio of the matrix's non-reciprocal part,
* T = Z12 (Z12 - Z21) / (Z11 Z22 - Z12^2), which is the loop gain at the
* gate of the FB-side input device as long as that gate is unilateral.

* injection at FB, then at OUT
op
ac dec 40 1 10g
setplot ac1
alter @iprfb[acmag]=0
alter @iprout[acmag]=1
ac dec 40 1 10g
let z11 = ac1.v(fb)
let z21 = ac1.v(out)
let z12 = v(fb)
let z22 = v(out)

let loop = z12*(z12 - z21)/(z11*z22 - z12*z12)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let margin_deg = 180 + loop_deg
let margin_db = -loop_db

meas ac phase_margin_deg find margin_deg when loop_db=0
meas ac unity_gain_hz    when loop_db=0
meas ac dc_gain_db       find loop_db at=1
meas ac gain_margin_db   find margin_db when loop_deg=-180

* Input range: every device in the signal path (pair, tail, mirror output,
* both output-stage devices) keeps |vds| at least 50 mV above its |vdsat|.
* The sweep runs past 0.17 V to 0.62 V on both sides so that each edge is
* found, even outside that span.
save v(out)
save @m.xdut.xpi.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xdut.xpi.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xpf.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xdut.xpf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xpt1.msky130_fd_pr__pfet_01v8[vds]     @m.xdut.xpt1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xpt2.msky130_fd_pr__pfet_01v8[vds]     @m.xdut.xpt2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xno.msky130_fd_pr__nfet_01v8[vds]      @m.xdut.xno.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xn21.msky130_fd_pr__nfet_01v8[vds]     @m.xdut.xn21.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xp21.msky130_fd_pr__pfet_01v8[vds]     @m.xdut.xp21.msky130_fd_pr__pfet_01v8[vdsat]
dc vx 0 1.2 1m

let head_pi = abs(@m.xdut.xpi.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpi.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let head_pf = abs(@m.xdut.xpf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let head_t1 = abs(@m.xdut.xpt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpt1.msky130_fd_pr__pfet_01v8[vdsat])
let head_t2 = abs(@m.xdut.xpt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpt2.msky130_fd_pr__pfet_01v8[vdsat])
let head_no = abs(@m.xdut.xno.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xno.msky130_fd_pr__nfet_01v8[vdsat])
let head_n2 = abs(@m.xdut.xn21.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn21.msky130_fd_pr__nfet_01v8[vdsat])
let head_p2 = abs(@m.xdut.xp21.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp21.msky130_fd_pr__pfet_01v8[vdsat])

* least of the seven, by min(a, b) = (a + b - |a - b|) / 2
let head = (head_pi + head_pf - abs(head_pi - head_pf))/2
let head = (head + head_t1 - abs(head - head_t1))/2
let head = (head + head_t2 - abs(head - head_t2))/2
let head = (head + head_no - abs(head - head_no))/2
let head = (head + head_n2 - abs(head - head_n2))/2
let head = (head + head_p2 - abs(head - head_p2))/2

meas dc headroom_mid_v find head at=0.395
meas dc input_low_v  when head=0.05 cross=last from=0 to=0.395
meas dc input_high_v when head=0.05 cross=1 from=0.395 to=1.2
.endc

.end
