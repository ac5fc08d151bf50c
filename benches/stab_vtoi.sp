LOUD V-to-I loop gain on the whole circuit, tian injection at the amplifier input, codes 0, 128 and 255
.include cells/vtoi.spice
.include cells/gain_trim.spice
.include benches/parts/loud_ramp_vtoi_open.spice
.include benches/parts/column_load.spice

* supply and reference
vsupply vdd 0 {vdd}
vreference reference 0 0.6
rreference reference vref 100

* trim 16, the nominal start
vtrim_high trim_high 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim_high trim4 1k

* gain trim 15, the nominal span
rgtrim0 trim_high gtrim0 1k
rgtrim1 trim_high gtrim1 1k
rgtrim2 trim_high gtrim2 1k
rgtrim3 trim_high gtrim3 1k
rgtrim4 gtrim4 0 1k

* output register, from code 0
.param code = 0
.include benches/parts/code_register.spice

xdut vdd 0 vref out rbias sense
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
+ loud_ramp_vtoi_open
xcolumns out far column_load

* loop broken between rbias and the amplifier input, v(sense) - v(rbias) = vinject
vinject sense rbias dc 0 ac 0
iinject 0 rbias dc 0 ac 0

* 1 Tohm from every node to ground, which the operating point of the whole circuit needs
.option klu rshunt=1e12

.control
save v(rbias) v(sense) i(vinject)

* kept in the constant plot, so every code's analysis updates the same vectors
let worst = 1e30
let worst_ugf_mhz = 0
let worst_gain_db = 0
let worst_gm_db = 0

foreach code 0 128 255
  * a new operating point of the whole circuit for every code
  alterparam code = $code
  reset

  * voltage injection, tv = -v(rbias) / v(sense)
  alter vinject acmag = 1
  alter iinject acmag = 0
  set plots_before = ( $plots )
  ac dec 20 1 1g
  set plots_after = ( $plots )
  if $#plots_after <= $#plots_before
    echo "error: voltage injection failed at code $code"
    quit 1
  end
  let tv = -v(rbias) / v(sense)
  set voltage_plot = $curplot

  * current injection into rbias, ti = -1 - 1 / i(vinject)
  alter vinject acmag = 0
  alter iinject acmag = 1
  set plots_before = ( $plots )
  ac dec 20 1 1g
  set plots_after = ( $plots )
  if $#plots_after <= $#plots_before
    echo "error: current injection failed at code $code"
    quit 1
  end
  let ti = -1 - 1 / i(vinject)

  * both combined
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop) * 180 / pi

  * a failed meas keeps an older value, so each result starts at a sentinel and is checked
  let ugf_hz = 1e30
  let phase_ugf = 1e30
  let loop_at_180 = 1e30
  meas ac ugf_hz when loop_mag = 1 fall=1
  meas ac phase_ugf find loop_phase when loop_mag = 1 fall=1
  meas ac loop_at_180 find loop_mag when loop_phase = -180 cross=1
  if (ugf_hz = 1e30) | (phase_ugf = 1e30) | (loop_at_180 = 1e30)
    echo "error: loop gain measure failed at code $code"
    quit 1
  end

  let pm = 180 + phase_ugf
  * a phase that leads at crossover means a right-half-plane pole, which no bode margin makes stable,
  * so a reading above 180 degrees is taken the other way round the circle
  if pm > 180
    let pm = pm - 360
  end
  let ugf_mhz = ugf_hz / 1e6
  let gain_db = db(loop_mag[0])
  let gm = -db(loop_at_180)
  echo "pm_code{$code}_deg = $&pm"
  echo "ugf_code{$code}_mhz = $&ugf_mhz"
  echo "gain_code{$code}_db = $&gain_db"
  echo "gm_code{$code}_db = $&gm"

  * the headline figures come from the code with the worst phase margin
  if pm < worst
    let worst = pm
    let worst_ugf_mhz = ugf_mhz
    let worst_gain_db = gain_db
    let worst_gm_db = gm
  end
end

echo "gain_db = $&worst_gain_db"
echo "ugf_mhz = $&worst_ugf_mhz"
echo "phase_margin_deg = $&worst"
echo "gain_margin_db = $&worst_gm_db"
.endc
.end
