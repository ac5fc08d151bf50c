unit cell bench
.include cells/vtoi.spice
.include cells/gain_trim.spice

* vtop is the top code with trim 31 and g = 0, 398 * 0.6 * 480 / (255 * 465)
.param vbp_bias=0.49 vcp_bias=0.7 vtop=0.9669

vsupply vdd 0 {vdd}
vbias vbp 0 {vbp_bias}
vcasc vcp 0 {vcp_bias}
vout out 0 {vtop} ac 1
vdump dump 0 0
vdrive drive 0 pulse({vdd} 0 5n 0.5n 0.5n 20n 50n)
rdrive drive in 1k
xdut vdd 0 vbp vcp out dump in unit_cell

* unit on vtoi's own lines at the top code, vtoi at gain trim 0 with its resistor bank
vreference vref 0 0.6
xvtoi vdd 0 vref rbias vbp_array vcp_array nbias 0 0 0 0 0 vtoi
xbank rbias 0 0 matched_resistors
vtop_code top 0 {vtop} ac 1
xtop vdd 0 vbp_array vcp_array top 0 vdd unit_cell
.nodeset v(xvtoi.xcore.vbp)=0.5 v(vbp_array)=0.5 v(vcp_array)=0.7 v(nbias)=0.8 v(rbias)=0.6

* one event-driven instance, so that the .dc starts each point from the one before
.model keep_newton adc_bridge(in_low={vdd/2} in_high={vdd/2})
akeep_newton [vdd] [keep_newton_d] keep_newton

.control
save all @m.xdut.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xtop.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xtop.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* unit current at the nominal gate voltage
op
let iu_ua = i(vout) * 1e6
print iu_ua

* margins at the top code with vbp and vcp from vtoi
let top_source_margin_mv = (v(vdd) - v(xtop.s) - @m.xtop.xsource.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let top_cascode_margin_mv = (v(xtop.s) - v(xtop.c) - @m.xtop.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let top_unit_ua = i(vtop_code) * 1e6
let top_vcp_v = v(vcp_array)
print top_source_margin_mv top_cascode_margin_mv top_unit_ua top_vcp_v

* gate voltage for the unit current at the top code
dc vbias 0.2 0.9 0.001
meas dc vbp_unit_v find v(vbp) when i(vout)=1.5e-6
alter vbias dc = vbp_unit_v

* cascode gate that balances the two margins at the top code
dc vcasc 0.2 1.2 0.002
let source_margin = v(vdd) - v(xdut.s) - @m.xdut.xsource.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_margin = v(xdut.s) - v(xdut.c) - @m.xdut.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let balance = source_margin - cascode_margin
meas dc vcp_unit_v find v(vcp) when balance=0
alter vcasc dc = vcp_unit_v

* margins and output resistance at the top code
op
let source_margin_mv = (v(vdd) - v(xdut.s) - @m.xdut.xsource.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let cascode_margin_mv = (v(xdut.s) - v(xdut.c) - @m.xdut.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let switch_drop_mv = (v(xdut.c) - v(out)) * 1e3
print source_margin_mv cascode_margin_mv switch_drop_mv
ac lin 1 1 1
let rout_gohm = -1 / real(i(vout)) / 1e9
let top_rout_gohm = -1 / real(i(vtop_code)) / 1e9
print rout_gohm top_rout_gohm

* driver crossing on both edges, in falls at 5 ns and rises at 25.5 ns
tran 10p 50n
meas tran turn_off_time when v(xdut.on)=v(xdut.off) cross=1
meas tran turn_on_time when v(xdut.on)=v(xdut.off) cross=2
meas tran crossing_turn_off_v find v(xdut.on) at=turn_off_time
meas tran crossing_turn_on_v find v(xdut.on) at=turn_on_time
let crossing_v = max(crossing_turn_on_v, crossing_turn_off_v)
let turn_off_delay_ns = (turn_off_time - 5.25e-9) * 1e9
let turn_on_delay_ns = (turn_on_time - 25.75e-9) * 1e9
print crossing_v turn_off_delay_ns turn_on_delay_ns

* rise of the cascode drain while both switches are weak at turn-off
meas tran cascode_drain_rest avg v(xdut.c) from=1n to=4n
meas tran cascode_drain_peak max v(xdut.c) from=4n to=25n
let cascode_drain_kick_mv = (cascode_drain_peak - cascode_drain_rest) * 1e3
print cascode_drain_kick_mv
.endc
.end
