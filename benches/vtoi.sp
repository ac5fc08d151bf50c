vtoi operating point with the resistor bank and the full array at its top code

.include cells/vtoi.spice
.include cells/gain_trim.spice
.include cells/unit_array.spice

* supplies, vtoi on its own source for its current
vsupply vdd 0 {vdd}
vsupply_array vdd_array 0 {vdd}
vreference reference 0 0.6
rreference reference vref 1k

* gain trim 15
xvtoi vdd 0 vref rbias vbp_array vcp nbias vdd vdd vdd vdd 0 vtoi
xbank rbias out_dac 0 matched_resistors

* every unit and trim group on, so out_dac sits near 0.94 V
xarray vdd_array 0 vbp_array vcp out_dac 0
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ unit_array

* probe unit on the array lines at the top-code output
xprobe vdd_array 0 vbp_array vcp out_dac 0 vdd_array unit_cell

* a few gmin steps fail on the full array, and 1 Tohm at every node costs under 1 pA
.option rshunt=1e12 klu
.nodeset v(xvtoi.xcore.vbp)=0.5 v(vbp_array)=0.5 v(vcp)=0.7 v(nbias)=0.8 v(rbias)=0.6 v(out_dac)=0.94

.control
save all @m.xvtoi.xcore.xref1.xsource.msky130_fd_pr__pfet_01v8[id] @m.xvtoi.xcore.xref1.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xvtoi.xcore.xref1.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xvtoi.xcore.xbias_diode.msky130_fd_pr__nfet_01v8[id] @m.xvtoi.xcore.xamp.xtail.msky130_fd_pr__pfet_01v8[vdsat]
op

* reference
let ref_error_pct = 100 * (v(rbias) - v(vref)) / v(vref)
let unit_current_ua = 1e6 * @m.xvtoi.xcore.xref1.xsource.msky130_fd_pr__pfet_01v8[id]
let vbp_local_v = v(xvtoi.xcore.vbp)
let vbp_array_v = v(vbp_array)
let vcp_v = v(vcp)
let nbias_current_ua = 1e6 * @m.xvtoi.xcore.xbias_diode.msky130_fd_pr__nfet_01v8[id]

* saturation margins, Vsd less Vdsat
let source_margin_mv = 1e3 * (v(vdd) - v(xvtoi.xcore.xref1.s) - @m.xvtoi.xcore.xref1.xsource.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin_mv = 1e3 * (v(xvtoi.xcore.xref1.s) - v(xvtoi.xcore.xref1.c) - @m.xvtoi.xcore.xref1.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let array_source_margin_mv = 1e3 * (v(vdd_array) - v(xprobe.s) - @m.xprobe.xsource.msky130_fd_pr__pfet_01v8[vdsat])
let array_cascode_margin_mv = 1e3 * (v(xprobe.s) - v(xprobe.c) - @m.xprobe.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin_mv = 1e3 * (v(vdd) - v(xvtoi.xcore.xamp.tail) - @m.xvtoi.xcore.xamp.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let out_dac_v = v(out_dac)

* supply
let supply_ua = -1e6 * i(vsupply)
let bias_supply_ua = supply_ua - 15 * unit_current_ua

echo "ref_error_pct = $&ref_error_pct"
echo "unit_current_ua = $&unit_current_ua"
echo "vbp_local_v = $&vbp_local_v"
echo "vbp_array_v = $&vbp_array_v"
echo "vcp_v = $&vcp_v"
echo "nbias_current_ua = $&nbias_current_ua"
echo "source_margin_mv = $&source_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "array_source_margin_mv = $&array_source_margin_mv"
echo "array_cascode_margin_mv = $&array_cascode_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "out_dac_v = $&out_dac_v"
echo "supply_ua = $&supply_ua"
echo "bias_supply_ua = $&bias_supply_ua"
.endc
.end
