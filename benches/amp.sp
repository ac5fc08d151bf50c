miller_amp open-loop response on its vtoi load, resistor bank and full array

.include cells/vtoi.spice
.include cells/gain_trim.spice
.include cells/unit_array.spice

vsupply vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vref 1k

* gain trim 15
xvtoi vdd 0 vref rbias sense vbp_array vcp nbias vdd vdd vdd vdd 0 vtoi_core
xbank rbias out_dac 0 matched_resistors

* loop closed for dc only, so the amplifier sits at its own operating point
lfeedback rbias sense 1g
cdrive sense drive 1
vdrive drive 0 dc 0 ac 1

xarray vdd 0 vbp_array vcp out_dac 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ unit_array

.option rshunt=1e12 klu
.nodeset v(xvtoi.vbp)=0.5 v(vbp_array)=0.5 v(vcp)=0.7 v(nbias)=0.8 v(rbias)=0.6 v(out_dac)=0.94

.control
save v(sense) v(xvtoi.vbp) v(vbp_array) @m.xvtoi.xamp.xbias_diode.msky130_fd_pr__pfet_01v8[id] @m.xvtoi.xamp.xtail.msky130_fd_pr__pfet_01v8[id] @m.xvtoi.xamp.xsource.msky130_fd_pr__pfet_01v8[id]
op
let supply_ua = 1e6 * (@m.xvtoi.xamp.xbias_diode.msky130_fd_pr__pfet_01v8[id] + @m.xvtoi.xamp.xtail.msky130_fd_pr__pfet_01v8[id] + @m.xvtoi.xamp.xsource.msky130_fd_pr__pfet_01v8[id])
let out_v = v(xvtoi.vbp)
echo "supply_ua = $&supply_ua"
echo "out_v = $&out_v"

ac dec 20 1 1g
let gain = v(xvtoi.vbp) / v(sense)
let gain_mag = mag(gain)
let gain_phase = 180 / pi * cph(gain)
let gain_db = 20 * log10(gain_mag[0])
meas ac ugf_hz when gain_mag=1 fall=1
meas ac phase_ugf find gain_phase when gain_mag=1 fall=1
meas ac pole_hz when gain_mag=0.7071*gain_mag[0] fall=1
let filter = mag(v(vbp_array) / v(xvtoi.vbp))
meas ac filter_hz when filter=0.7071 fall=1
let ugf_mhz = ugf_hz / 1e6
let dominant_pole_hz = pole_hz
let array_pole_khz = filter_hz / 1e3
let phase_margin_deg = 180 + phase_ugf
echo "gain_db = $&gain_db"
echo "dominant_pole_hz = $&dominant_pole_hz"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "array_pole_khz = $&array_pole_khz"
.endc
.end
