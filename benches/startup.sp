LOUD start-up from a supply ramp with every node at 0 V, run low and the reference arriving late
.include cells/vtoi.spice
.include cells/gain_trim.spice
.include cells/loud_ramp.spice
.include benches/parts/column_load.spice

* supply ramp over 2 us, reference edge at 5 us
vramp supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
vreference reference 0 pwl(0 0 5u 0 5.1u 0.6)
rreference reference vref 100

* trim 16, the nominal start, from a register on the ramping supply
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 vdd trim4 1k

* gain trim 15, the nominal span
rgtrim0 vdd gtrim0 1k
rgtrim1 vdd gtrim1 1k
rgtrim2 vdd gtrim2 1k
rgtrim3 vdd gtrim3 1k
rgtrim4 gtrim4 0 1k

* run low holds code 0 in the output register
.param code = 0
.include benches/parts/code_register.spice

xdut vdd 0 vref out
+ unit_on0 unit_on1 unit_on2 unit_on3 unit_on4 unit_on5 unit_on6 unit_on7 unit_on8 unit_on9 unit_on10 unit_on11 unit_on12 unit_on13 unit_on14 unit_on15
+ unit_on16 unit_on17 unit_on18 unit_on19 unit_on20 unit_on21 unit_on22 unit_on23 unit_on24 unit_on25 unit_on26 unit_on27 unit_on28 unit_on29 unit_on30 unit_on31
+ unit_on32 unit_on33 unit_on34 unit_on35 unit_on36 unit_on37 unit_on38 unit_on39 unit_on40 unit_on41 unit_on42 unit_on43 unit_on44 unit_on45 unit_on46 unit_on47
+ unit_on48 unit_on49 unit_on50 unit_on51 unit_on52 unit_on53 unit_on54 unit_on55 unit_on56 unit_on57 unit_on58 unit_on59 unit_on60 unit_on61 unit_on62 unit_on63
+ unit_on64 unit_on65 unit_on66 unit_on67 unit_on68 unit_on69 unit_on70 unit_on71 unit_on72 unit_on73 unit_on74 unit_on75 unit_on76 unit_on77 unit_on78 unit_on79
+ unit_on80 unit_on81 unit_on82 unit_on83 unit_on84 unit_on85 unit_on86 unit_on87 unit_on88 unit_on89 unit_on90 unit_on91 unit_on92 unit_on93 unit_on94 unit_on95
+ unit_on96 unit_on97 unit_on98 unit_on99 unit_on100 unit_on101 unit_on102 unit_on103 unit_on104 unit_on105 unit_on106 unit_on107 unit_on108 unit_on109 unit_on110 unit_on111
+ unit_on112 unit_on113 unit_on114 unit_on115 unit_on116 unit_on117 unit_on118 unit_on119 unit_on120 unit_on121 unit_on122 unit_on123 unit_on124 unit_on125 unit_on126 unit_on127
+ unit_on128 unit_on129 unit_on130 unit_on131 unit_on132 unit_on133 unit_on134 unit_on135 unit_on136 unit_on137 unit_on138 unit_on139 unit_on140 unit_on141 unit_on142 unit_on143
+ unit_on144 unit_on145 unit_on146 unit_on147 unit_on148 unit_on149 unit_on150 unit_on151 unit_on152 unit_on153 unit_on154 unit_on155 unit_on156 unit_on157 unit_on158 unit_on159
+ unit_on160 unit_on161 unit_on162 unit_on163 unit_on164 unit_on165 unit_on166 unit_on167 unit_on168 unit_on169 unit_on170 unit_on171 unit_on172 unit_on173 unit_on174 unit_on175
+ unit_on176 unit_on177 unit_on178 unit_on179 unit_on180 unit_on181 unit_on182 unit_on183 unit_on184 unit_on185 unit_on186 unit_on187 unit_on188 unit_on189 unit_on190 unit_on191
+ unit_on192 unit_on193 unit_on194 unit_on195 unit_on196 unit_on197 unit_on198 unit_on199 unit_on200 unit_on201 unit_on202 unit_on203 unit_on204 unit_on205 unit_on206 unit_on207
+ unit_on208 unit_on209 unit_on210 unit_on211 unit_on212 unit_on213 unit_on214 unit_on215 unit_on216 unit_on217 unit_on218 unit_on219 unit_on220 unit_on221 unit_on222 unit_on223
+ unit_on224 unit_on225 unit_on226 unit_on227 unit_on228 unit_on229 unit_on230 unit_on231 unit_on232 unit_on233 unit_on234 unit_on235 unit_on236 unit_on237 unit_on238 unit_on239
+ unit_on240 unit_on241 unit_on242 unit_on243 unit_on244 unit_on245 unit_on246 unit_on247 unit_on248 unit_on249 unit_on250 unit_on251 unit_on252 unit_on253 unit_on254 trim0
+ trim1 trim2 trim3 trim4 gtrim0 gtrim1 gtrim2 gtrim3 gtrim4
+ loud_ramp
xcolumns out far column_load

* 100 us, because the array's gate line settles with a time constant near 7 us after vref arrives
* the fourth field caps the step, because ngspice ignores .option maxstep
.tran 10n 100u 0 100n uic
.option klu

.control
save v(far) v(xdut.rbias) v(vref) v(xdut.out_dac)
run

* before vref
meas tran rbias_no_vref avg v(xdut.rbias) from=4u to=4.9u
meas tran out_dac_no_vref avg v(xdut.out_dac) from=4u to=4.9u
meas tran out_no_vref avg v(far) from=4u to=4.9u

* settled
meas tran rbias_settled avg v(xdut.rbias) from=99u to=100u
meas tran vref_settled avg v(vref) from=99u to=100u
meas tran out_dac_end avg v(xdut.out_dac) from=99u to=100u
meas tran out_settled avg v(far) from=99u to=100u
meas tran out_earlier avg v(far) from=89u to=90u

let loop_error_pct = 100 * abs(rbias_settled - vref_settled) / vref_settled
let rbias_no_vref_mv = 1e3 * rbias_no_vref
let out_dac_no_vref_mv = 1e3 * out_dac_no_vref
let out_dac_end_mv = 1e3 * out_dac_end
let out_no_vref_mv = 1e3 * out_no_vref
let out_settled_mv = 1e3 * out_settled
let out_drift_mv = 1e3 * (out_settled - out_earlier)
echo "loop_error_pct = $&loop_error_pct"
echo "rbias_no_vref_mv = $&rbias_no_vref_mv"
echo "out_dac_no_vref_mv = $&out_dac_no_vref_mv"
echo "out_dac_end_mv = $&out_dac_end_mv"
echo "out_no_vref_mv = $&out_no_vref_mv"
echo "out_settled_mv = $&out_settled_mv"
echo "out_drift_mv = $&out_drift_mv"
.endc
.end
