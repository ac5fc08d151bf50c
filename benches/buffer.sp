* ramp_buffer in unity gain on the column ladder, and an open-loop copy

* sparse solver, because klu breaks .noise
.option sparse

* bias, a bench copy of the nbias diode
vdd vdd 0 {vdd}
ibias vdd nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dac node stand-in, 1.57 kohm with the rest of about 2.5 pf
vin in 0 dc 0.6 ac 1 pwl(0 0.6 200n 0.6 200.5n 0.602353 600n 0.602353 600.5n 0.9012 1000n 0.9012 1000.5n 0.3012)
rdac in inp 1.57k noisy=0
cdac inp 0 2.2p

* unity-gain buffer and column ladder, far end judged
vsupply vdd vddbuf 0
xbuf vddbuf 0 inp out out nbias ramp_buffer
r1 out l1 100
c1 l1 0 2p
r2 l1 l2 100
c2 l2 0 2p
r3 l2 l3 100
c3 l3 0 2p
r4 l3 far 100
c4 far 0 2p

* open-loop copy, dc feedback through 1 gohm and 1 f
vol inol 0 dc 0.6 ac 1
xol vdd 0 inol innol outol nbias ramp_buffer
rfb outol innol 1g
cfb innol 0 1
rol1 outol ol1 100
col1 ol1 0 2p
rol2 ol1 ol2 100
col2 ol2 0 2p
rol3 ol2 ol3 100
col3 ol3 0 2p
rol4 ol3 olfar 100
col4 olfar 0 2p

* one event-driven instance, so that the .dc starts each point from the one before
.model keep_newton adc_bridge(in_low={vdd/2} in_high={vdd/2})
akeep_newton [vdd] [keep_newton_d] keep_newton

.control
save v(inp) v(out) v(far) i(vsupply) v(outol) v(inol)

* idle current and offset at three levels
alter vin dc = 0.30
op
let offset = (v(out) - v(inp)) * 1000
set offset_low = $&offset
alter vin dc = 0.60
op
let offset = (v(out) - v(inp)) * 1000
set offset_mid = $&offset
let supply = i(vsupply) * 1e6
set supply = $&supply
alter vin dc = 0.90
op
let offset = (v(out) - v(inp)) * 1000
set offset_high = $&offset
echo "supply_ua = $supply"
echo "offset_0p30_mv = $offset_low"
echo "offset_0p60_mv = $offset_mid"
echo "offset_0p90_mv = $offset_high"

* offset over the whole input range
dc vin 0.28 0.96 0.01
let offset = (v(out) - v(inp)) * 1000
meas dc offset_max max offset
meas dc offset_min min offset
let offset_change = offset_max - offset_min
echo "offset_change_mv = $&offset_change"

* held at vss with the input at 0 v
alter vin dc = 0
op
let out_zero = v(out) * 1000
echo "out_at_zero_input_mv = $&out_zero"

* open-loop gain at both ends and the middle
alter vol dc = 0.28
ac lin 1 1 1
let gain = db(v(outol) / v(inol))
echo "gain_0p28_db = $&gain"
alter vol dc = 0.60
ac lin 1 1 1
let gain = db(v(outol) / v(inol))
echo "gain_0p60_db = $&gain"
alter vol dc = 0.96
ac lin 1 1 1
let gain = db(v(outol) / v(inol))
echo "gain_0p96_db = $&gain"
alter vol dc = 0.6

* one lsb step at mid-code at 200 ns, the rise to code 255, the retrace at 1000 ns
alter vin dc = 0.6
tran 0.1n 1600n 0 0.5n
meas tran far_settled find v(far) at=590n
meas tran far_step find v(far) at=250n
let settle_error = abs(far_step - far_settled) / 2.353e-3
echo "settle_error_lsb = $&settle_error"
meas tran far_rest find v(far) at=1599n
let outside = abs(v(far) - far_rest) - 0.5 * 2.353e-3
meas tran retrace_end when outside = 0 fall=last
let retrace = (retrace_end - 1000n) * 1e9
echo "retrace_ns = $&retrace"
meas tran fall_80 when v(far) = 0.78 fall=1 from=1000n
meas tran fall_20 when v(far) = 0.42 fall=1 from=1000n
let slew_fall = 0.36 / (fall_20 - fall_80) * 1e-6
echo "slew_fall_v_per_us = $&slew_fall"
meas tran rise_20 when v(far) = 0.66 rise=1 from=600n
meas tran rise_80 when v(far) = 0.84 rise=1 from=600n
let slew_rise = 0.18 / (rise_80 - rise_20) * 1e-6
echo "slew_rise_v_per_us = $&slew_rise"

* supply, offset and settling at the ends of the nbias range
alter ibias dc = 8u
op
let supply = i(vsupply) * 1e6
echo "supply_ua_nbias8 = $&supply"
tran 0.1n 1600n 0 0.5n
meas tran far_settled find v(far) at=590n
meas tran far_step find v(far) at=250n
let settle_error = abs(far_step - far_settled) / 2.353e-3
echo "settle_error_lsb_nbias8 = $&settle_error"
meas tran far_rest find v(far) at=1599n
let outside = abs(v(far) - far_rest) - 0.5 * 2.353e-3
meas tran retrace_end when outside = 0 fall=last
let retrace = (retrace_end - 1000n) * 1e9
echo "retrace_ns_nbias8 = $&retrace"
alter ibias dc = 12u
op
let supply = i(vsupply) * 1e6
echo "supply_ua_nbias12 = $&supply"
tran 0.1n 1600n 0 0.5n
meas tran far_settled find v(far) at=590n
meas tran far_step find v(far) at=250n
let settle_error = abs(far_step - far_settled) / 2.353e-3
echo "settle_error_lsb_nbias12 = $&settle_error"
meas tran far_rest find v(far) at=1599n
let outside = abs(v(far) - far_rest) - 0.5 * 2.353e-3
meas tran retrace_end when outside = 0 fall=last
let retrace = (retrace_end - 1000n) * 1e9
echo "retrace_ns_nbias12 = $&retrace"
alter ibias dc = 10u

* output noise at mid-code, 1 khz to 1 ghz
save all
noise v(far) vin dec 20 1k 1g
let noise = onoise_total * 1000
echo "noise_mv = $&noise"
.endc
.end
