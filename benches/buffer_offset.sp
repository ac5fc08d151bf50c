* ramp_buffer offset across the input range in unity gain, and the open-loop gain over the same range

* bias, a bench copy of the nbias diode
vdd vdd 0 {vdd}
ibias vdd nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unity gain, no load current at dc
vin inp 0 dc 0.6
xbuf vdd 0 inp out out nbias ramp_buffer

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
save v(inp) v(out) v(outol) v(inol)

* the sweep's vectors live in its own plot, so the worst gain is kept in const
setplot const
let gain_min = 1e30
let gain_min_at = 0

* offset over the range, an operating point every 5 mv
dc vin 0.28 0.96 0.005
let offset = (v(out) - v(inp)) * 1000
let last = length(offset) - 1
let offset_change = vecmax(offset) - vecmin(offset)
let offset_low = offset[0]
let offset_mid = offset[64]
let offset_high = offset[last]
let offset_end_to_end = offset_high - offset_low
echo "offset_change_mv = $&offset_change"
echo "offset_end_to_end_mv = $&offset_end_to_end"
echo "offset_0p28_mv = $&offset_low"
echo "offset_0p60_mv = $&offset_mid"
echo "offset_0p96_mv = $&offset_high"
wrdata offset_curve.txt offset

* open-loop gain at 1 hz, every 40 mv and both ends
foreach level 0.28 0.32 0.36 0.40 0.44 0.48 0.52 0.56 0.60 0.64 0.68 0.72 0.76 0.80 0.84 0.88 0.92 0.96
  alter vol dc = $level
  ac lin 1 1 1
  let gain = db(v(outol) / v(inol))
  if gain < const.gain_min
    let const.gain_min = gain
    let const.gain_min_at = $level
  end
end
if const.gain_min > 1e29
  echo "error: no open-loop gain measured"
  quit 1
end
echo "gain_min_db = $&const.gain_min"
echo "gain_min_at_v = $&const.gain_min_at"
.endc
.end
