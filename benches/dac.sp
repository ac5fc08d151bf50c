static sweep of the unit array into the matched load
.include ../cells/unit_array.spice

.option klu

vsupply vdd 0 {vdd}

* bench bias: a diode-connected unit sets vbp for 1.5 uA, vcp sits 0.15 V above it
iunit vbp 0 1.5u
xreplica vdd 0 vbp vcp vbp replica_dump vdd unit_cell
vreplica_dump replica_dump 0 0
vcascode vcp vbp 0.15

* trim at 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* thermometer code from the swept code voltage
vcode code 0 0
bon0 unit_on0 0 v = {vdd} * u(v(code) - 0.5)
bon1 unit_on1 0 v = {vdd} * u(v(code) - 1.5)
bon2 unit_on2 0 v = {vdd} * u(v(code) - 2.5)
bon3 unit_on3 0 v = {vdd} * u(v(code) - 3.5)
bon4 unit_on4 0 v = {vdd} * u(v(code) - 4.5)
bon5 unit_on5 0 v = {vdd} * u(v(code) - 5.5)
bon6 unit_on6 0 v = {vdd} * u(v(code) - 6.5)
bon7 unit_on7 0 v = {vdd} * u(v(code) - 7.5)
bon8 unit_on8 0 v = {vdd} * u(v(code) - 8.5)
bon9 unit_on9 0 v = {vdd} * u(v(code) - 9.5)
bon10 unit_on10 0 v = {vdd} * u(v(code) - 10.5)
bon11 unit_on11 0 v = {vdd} * u(v(code) - 11.5)
bon12 unit_on12 0 v = {vdd} * u(v(code) - 12.5)
bon13 unit_on13 0 v = {vdd} * u(v(code) - 13.5)
bon14 unit_on14 0 v = {vdd} * u(v(code) - 14.5)
bon15 unit_on15 0 v = {vdd} * u(v(code) - 15.5)
bon16 unit_on16 0 v = {vdd} * u(v(code) - 16.5)
bon17 unit_on17 0 v = {vdd} * u(v(code) - 17.5)
bon18 unit_on18 0 v = {vdd} * u(v(code) - 18.5)
bon19 unit_on19 0 v = {vdd} * u(v(code) - 19.5)
bon20 unit_on20 0 v = {vdd} * u(v(code) - 20.5)
bon21 unit_on21 0 v = {vdd} * u(v(code) - 21.5)
bon22 unit_on22 0 v = {vdd} * u(v(code) - 22.5)
bon23 unit_on23 0 v = {vdd} * u(v(code) - 23.5)
bon24 unit_on24 0 v = {vdd} * u(v(code) - 24.5)
bon25 unit_on25 0 v = {vdd} * u(v(code) - 25.5)
bon26 unit_on26 0 v = {vdd} * u(v(code) - 26.5)
bon27 unit_on27 0 v = {vdd} * u(v(code) - 27.5)
bon28 unit_on28 0 v = {vdd} * u(v(code) - 28.5)
bon29 unit_on29 0 v = {vdd} * u(v(code) - 29.5)
bon30 unit_on30 0 v = {vdd} * u(v(code) - 30.5)
bon31 unit_on31 0 v = {vdd} * u(v(code) - 31.5)
bon32 unit_on32 0 v = {vdd} * u(v(code) - 32.5)
bon33 unit_on33 0 v = {vdd} * u(v(code) - 33.5)
bon34 unit_on34 0 v = {vdd} * u(v(code) - 34.5)
bon35 unit_on35 0 v = {vdd} * u(v(code) - 35.5)
bon36 unit_on36 0 v = {vdd} * u(v(code) - 36.5)
bon37 unit_on37 0 v = {vdd} * u(v(code) - 37.5)
bon38 unit_on38 0 v = {vdd} * u(v(code) - 38.5)
bon39 unit_on39 0 v = {vdd} * u(v(code) - 39.5)
bon40 unit_on40 0 v = {vdd} * u(v(code) - 40.5)
bon41 unit_on41 0 v = {vdd} * u(v(code) - 41.5)
bon42 unit_on42 0 v = {vdd} * u(v(code) - 42.5)
bon43 unit_on43 0 v = {vdd} * u(v(code) - 43.5)
bon44 unit_on44 0 v = {vdd} * u(v(code) - 44.5)
bon45 unit_on45 0 v = {vdd} * u(v(code) - 45.5)
bon46 unit_on46 0 v = {vdd} * u(v(code) - 46.5)
bon47 unit_on47 0 v = {vdd} * u(v(code) - 47.5)
bon48 unit_on48 0 v = {vdd} * u(v(code) - 48.5)
bon49 unit_on49 0 v = {vdd} * u(v(code) - 49.5)
bon50 unit_on50 0 v = {vdd} * u(v(code) - 50.5)
bon51 unit_on51 0 v = {vdd} * u(v(code) - 51.5)
bon52 unit_on52 0 v = {vdd} * u(v(code) - 52.5)
bon53 unit_on53 0 v = {vdd} * u(v(code) - 53.5)
bon54 unit_on54 0 v = {vdd} * u(v(code) - 54.5)
bon55 unit_on55 0 v = {vdd} * u(v(code) - 55.5)
bon56 unit_on56 0 v = {vdd} * u(v(code) - 56.5)
bon57 unit_on57 0 v = {vdd} * u(v(code) - 57.5)
bon58 unit_on58 0 v = {vdd} * u(v(code) - 58.5)
bon59 unit_on59 0 v = {vdd} * u(v(code) - 59.5)
bon60 unit_on60 0 v = {vdd} * u(v(code) - 60.5)
bon61 unit_on61 0 v = {vdd} * u(v(code) - 61.5)
bon62 unit_on62 0 v = {vdd} * u(v(code) - 62.5)
bon63 unit_on63 0 v = {vdd} * u(v(code) - 63.5)
bon64 unit_on64 0 v = {vdd} * u(v(code) - 64.5)
bon65 unit_on65 0 v = {vdd} * u(v(code) - 65.5)
bon66 unit_on66 0 v = {vdd} * u(v(code) - 66.5)
bon67 unit_on67 0 v = {vdd} * u(v(code) - 67.5)
bon68 unit_on68 0 v = {vdd} * u(v(code) - 68.5)
bon69 unit_on69 0 v = {vdd} * u(v(code) - 69.5)
bon70 unit_on70 0 v = {vdd} * u(v(code) - 70.5)
bon71 unit_on71 0 v = {vdd} * u(v(code) - 71.5)
bon72 unit_on72 0 v = {vdd} * u(v(code) - 72.5)
bon73 unit_on73 0 v = {vdd} * u(v(code) - 73.5)
bon74 unit_on74 0 v = {vdd} * u(v(code) - 74.5)
bon75 unit_on75 0 v = {vdd} * u(v(code) - 75.5)
bon76 unit_on76 0 v = {vdd} * u(v(code) - 76.5)
bon77 unit_on77 0 v = {vdd} * u(v(code) - 77.5)
bon78 unit_on78 0 v = {vdd} * u(v(code) - 78.5)
bon79 unit_on79 0 v = {vdd} * u(v(code) - 79.5)
bon80 unit_on80 0 v = {vdd} * u(v(code) - 80.5)
bon81 unit_on81 0 v = {vdd} * u(v(code) - 81.5)
bon82 unit_on82 0 v = {vdd} * u(v(code) - 82.5)
bon83 unit_on83 0 v = {vdd} * u(v(code) - 83.5)
bon84 unit_on84 0 v = {vdd} * u(v(code) - 84.5)
bon85 unit_on85 0 v = {vdd} * u(v(code) - 85.5)
bon86 unit_on86 0 v = {vdd} * u(v(code) - 86.5)
bon87 unit_on87 0 v = {vdd} * u(v(code) - 87.5)
bon88 unit_on88 0 v = {vdd} * u(v(code) - 88.5)
bon89 unit_on89 0 v = {vdd} * u(v(code) - 89.5)
bon90 unit_on90 0 v = {vdd} * u(v(code) - 90.5)
bon91 unit_on91 0 v = {vdd} * u(v(code) - 91.5)
bon92 unit_on92 0 v = {vdd} * u(v(code) - 92.5)
bon93 unit_on93 0 v = {vdd} * u(v(code) - 93.5)
bon94 unit_on94 0 v = {vdd} * u(v(code) - 94.5)
bon95 unit_on95 0 v = {vdd} * u(v(code) - 95.5)
bon96 unit_on96 0 v = {vdd} * u(v(code) - 96.5)
bon97 unit_on97 0 v = {vdd} * u(v(code) - 97.5)
bon98 unit_on98 0 v = {vdd} * u(v(code) - 98.5)
bon99 unit_on99 0 v = {vdd} * u(v(code) - 99.5)
bon100 unit_on100 0 v = {vdd} * u(v(code) - 100.5)
bon101 unit_on101 0 v = {vdd} * u(v(code) - 101.5)
bon102 unit_on102 0 v = {vdd} * u(v(code) - 102.5)
bon103 unit_on103 0 v = {vdd} * u(v(code) - 103.5)
bon104 unit_on104 0 v = {vdd} * u(v(code) - 104.5)
bon105 unit_on105 0 v = {vdd} * u(v(code) - 105.5)
bon106 unit_on106 0 v = {vdd} * u(v(code) - 106.5)
bon107 unit_on107 0 v = {vdd} * u(v(code) - 107.5)
bon108 unit_on108 0 v = {vdd} * u(v(code) - 108.5)
bon109 unit_on109 0 v = {vdd} * u(v(code) - 109.5)
bon110 unit_on110 0 v = {vdd} * u(v(code) - 110.5)
bon111 unit_on111 0 v = {vdd} * u(v(code) - 111.5)
bon112 unit_on112 0 v = {vdd} * u(v(code) - 112.5)
bon113 unit_on113 0 v = {vdd} * u(v(code) - 113.5)
bon114 unit_on114 0 v = {vdd} * u(v(code) - 114.5)
bon115 unit_on115 0 v = {vdd} * u(v(code) - 115.5)
bon116 unit_on116 0 v = {vdd} * u(v(code) - 116.5)
bon117 unit_on117 0 v = {vdd} * u(v(code) - 117.5)
bon118 unit_on118 0 v = {vdd} * u(v(code) - 118.5)
bon119 unit_on119 0 v = {vdd} * u(v(code) - 119.5)
bon120 unit_on120 0 v = {vdd} * u(v(code) - 120.5)
bon121 unit_on121 0 v = {vdd} * u(v(code) - 121.5)
bon122 unit_on122 0 v = {vdd} * u(v(code) - 122.5)
bon123 unit_on123 0 v = {vdd} * u(v(code) - 123.5)
bon124 unit_on124 0 v = {vdd} * u(v(code) - 124.5)
bon125 unit_on125 0 v = {vdd} * u(v(code) - 125.5)
bon126 unit_on126 0 v = {vdd} * u(v(code) - 126.5)
bon127 unit_on127 0 v = {vdd} * u(v(code) - 127.5)
bon128 unit_on128 0 v = {vdd} * u(v(code) - 128.5)
bon129 unit_on129 0 v = {vdd} * u(v(code) - 129.5)
bon130 unit_on130 0 v = {vdd} * u(v(code) - 130.5)
bon131 unit_on131 0 v = {vdd} * u(v(code) - 131.5)
bon132 unit_on132 0 v = {vdd} * u(v(code) - 132.5)
bon133 unit_on133 0 v = {vdd} * u(v(code) - 133.5)
bon134 unit_on134 0 v = {vdd} * u(v(code) - 134.5)
bon135 unit_on135 0 v = {vdd} * u(v(code) - 135.5)
bon136 unit_on136 0 v = {vdd} * u(v(code) - 136.5)
bon137 unit_on137 0 v = {vdd} * u(v(code) - 137.5)
bon138 unit_on138 0 v = {vdd} * u(v(code) - 138.5)
bon139 unit_on139 0 v = {vdd} * u(v(code) - 139.5)
bon140 unit_on140 0 v = {vdd} * u(v(code) - 140.5)
bon141 unit_on141 0 v = {vdd} * u(v(code) - 141.5)
bon142 unit_on142 0 v = {vdd} * u(v(code) - 142.5)
bon143 unit_on143 0 v = {vdd} * u(v(code) - 143.5)
bon144 unit_on144 0 v = {vdd} * u(v(code) - 144.5)
bon145 unit_on145 0 v = {vdd} * u(v(code) - 145.5)
bon146 unit_on146 0 v = {vdd} * u(v(code) - 146.5)
bon147 unit_on147 0 v = {vdd} * u(v(code) - 147.5)
bon148 unit_on148 0 v = {vdd} * u(v(code) - 148.5)
bon149 unit_on149 0 v = {vdd} * u(v(code) - 149.5)
bon150 unit_on150 0 v = {vdd} * u(v(code) - 150.5)
bon151 unit_on151 0 v = {vdd} * u(v(code) - 151.5)
bon152 unit_on152 0 v = {vdd} * u(v(code) - 152.5)
bon153 unit_on153 0 v = {vdd} * u(v(code) - 153.5)
bon154 unit_on154 0 v = {vdd} * u(v(code) - 154.5)
bon155 unit_on155 0 v = {vdd} * u(v(code) - 155.5)
bon156 unit_on156 0 v = {vdd} * u(v(code) - 156.5)
bon157 unit_on157 0 v = {vdd} * u(v(code) - 157.5)
bon158 unit_on158 0 v = {vdd} * u(v(code) - 158.5)
bon159 unit_on159 0 v = {vdd} * u(v(code) - 159.5)
bon160 unit_on160 0 v = {vdd} * u(v(code) - 160.5)
bon161 unit_on161 0 v = {vdd} * u(v(code) - 161.5)
bon162 unit_on162 0 v = {vdd} * u(v(code) - 162.5)
bon163 unit_on163 0 v = {vdd} * u(v(code) - 163.5)
bon164 unit_on164 0 v = {vdd} * u(v(code) - 164.5)
bon165 unit_on165 0 v = {vdd} * u(v(code) - 165.5)
bon166 unit_on166 0 v = {vdd} * u(v(code) - 166.5)
bon167 unit_on167 0 v = {vdd} * u(v(code) - 167.5)
bon168 unit_on168 0 v = {vdd} * u(v(code) - 168.5)
bon169 unit_on169 0 v = {vdd} * u(v(code) - 169.5)
bon170 unit_on170 0 v = {vdd} * u(v(code) - 170.5)
bon171 unit_on171 0 v = {vdd} * u(v(code) - 171.5)
bon172 unit_on172 0 v = {vdd} * u(v(code) - 172.5)
bon173 unit_on173 0 v = {vdd} * u(v(code) - 173.5)
bon174 unit_on174 0 v = {vdd} * u(v(code) - 174.5)
bon175 unit_on175 0 v = {vdd} * u(v(code) - 175.5)
bon176 unit_on176 0 v = {vdd} * u(v(code) - 176.5)
bon177 unit_on177 0 v = {vdd} * u(v(code) - 177.5)
bon178 unit_on178 0 v = {vdd} * u(v(code) - 178.5)
bon179 unit_on179 0 v = {vdd} * u(v(code) - 179.5)
bon180 unit_on180 0 v = {vdd} * u(v(code) - 180.5)
bon181 unit_on181 0 v = {vdd} * u(v(code) - 181.5)
bon182 unit_on182 0 v = {vdd} * u(v(code) - 182.5)
bon183 unit_on183 0 v = {vdd} * u(v(code) - 183.5)
bon184 unit_on184 0 v = {vdd} * u(v(code) - 184.5)
bon185 unit_on185 0 v = {vdd} * u(v(code) - 185.5)
bon186 unit_on186 0 v = {vdd} * u(v(code) - 186.5)
bon187 unit_on187 0 v = {vdd} * u(v(code) - 187.5)
bon188 unit_on188 0 v = {vdd} * u(v(code) - 188.5)
bon189 unit_on189 0 v = {vdd} * u(v(code) - 189.5)
bon190 unit_on190 0 v = {vdd} * u(v(code) - 190.5)
bon191 unit_on191 0 v = {vdd} * u(v(code) - 191.5)
bon192 unit_on192 0 v = {vdd} * u(v(code) - 192.5)
bon193 unit_on193 0 v = {vdd} * u(v(code) - 193.5)
bon194 unit_on194 0 v = {vdd} * u(v(code) - 194.5)
bon195 unit_on195 0 v = {vdd} * u(v(code) - 195.5)
bon196 unit_on196 0 v = {vdd} * u(v(code) - 196.5)
bon197 unit_on197 0 v = {vdd} * u(v(code) - 197.5)
bon198 unit_on198 0 v = {vdd} * u(v(code) - 198.5)
bon199 unit_on199 0 v = {vdd} * u(v(code) - 199.5)
bon200 unit_on200 0 v = {vdd} * u(v(code) - 200.5)
bon201 unit_on201 0 v = {vdd} * u(v(code) - 201.5)
bon202 unit_on202 0 v = {vdd} * u(v(code) - 202.5)
bon203 unit_on203 0 v = {vdd} * u(v(code) - 203.5)
bon204 unit_on204 0 v = {vdd} * u(v(code) - 204.5)
bon205 unit_on205 0 v = {vdd} * u(v(code) - 205.5)
bon206 unit_on206 0 v = {vdd} * u(v(code) - 206.5)
bon207 unit_on207 0 v = {vdd} * u(v(code) - 207.5)
bon208 unit_on208 0 v = {vdd} * u(v(code) - 208.5)
bon209 unit_on209 0 v = {vdd} * u(v(code) - 209.5)
bon210 unit_on210 0 v = {vdd} * u(v(code) - 210.5)
bon211 unit_on211 0 v = {vdd} * u(v(code) - 211.5)
bon212 unit_on212 0 v = {vdd} * u(v(code) - 212.5)
bon213 unit_on213 0 v = {vdd} * u(v(code) - 213.5)
bon214 unit_on214 0 v = {vdd} * u(v(code) - 214.5)
bon215 unit_on215 0 v = {vdd} * u(v(code) - 215.5)
bon216 unit_on216 0 v = {vdd} * u(v(code) - 216.5)
bon217 unit_on217 0 v = {vdd} * u(v(code) - 217.5)
bon218 unit_on218 0 v = {vdd} * u(v(code) - 218.5)
bon219 unit_on219 0 v = {vdd} * u(v(code) - 219.5)
bon220 unit_on220 0 v = {vdd} * u(v(code) - 220.5)
bon221 unit_on221 0 v = {vdd} * u(v(code) - 221.5)
bon222 unit_on222 0 v = {vdd} * u(v(code) - 222.5)
bon223 unit_on223 0 v = {vdd} * u(v(code) - 223.5)
bon224 unit_on224 0 v = {vdd} * u(v(code) - 224.5)
bon225 unit_on225 0 v = {vdd} * u(v(code) - 225.5)
bon226 unit_on226 0 v = {vdd} * u(v(code) - 226.5)
bon227 unit_on227 0 v = {vdd} * u(v(code) - 227.5)
bon228 unit_on228 0 v = {vdd} * u(v(code) - 228.5)
bon229 unit_on229 0 v = {vdd} * u(v(code) - 229.5)
bon230 unit_on230 0 v = {vdd} * u(v(code) - 230.5)
bon231 unit_on231 0 v = {vdd} * u(v(code) - 231.5)
bon232 unit_on232 0 v = {vdd} * u(v(code) - 232.5)
bon233 unit_on233 0 v = {vdd} * u(v(code) - 233.5)
bon234 unit_on234 0 v = {vdd} * u(v(code) - 234.5)
bon235 unit_on235 0 v = {vdd} * u(v(code) - 235.5)
bon236 unit_on236 0 v = {vdd} * u(v(code) - 236.5)
bon237 unit_on237 0 v = {vdd} * u(v(code) - 237.5)
bon238 unit_on238 0 v = {vdd} * u(v(code) - 238.5)
bon239 unit_on239 0 v = {vdd} * u(v(code) - 239.5)
bon240 unit_on240 0 v = {vdd} * u(v(code) - 240.5)
bon241 unit_on241 0 v = {vdd} * u(v(code) - 241.5)
bon242 unit_on242 0 v = {vdd} * u(v(code) - 242.5)
bon243 unit_on243 0 v = {vdd} * u(v(code) - 243.5)
bon244 unit_on244 0 v = {vdd} * u(v(code) - 244.5)
bon245 unit_on245 0 v = {vdd} * u(v(code) - 245.5)
bon246 unit_on246 0 v = {vdd} * u(v(code) - 246.5)
bon247 unit_on247 0 v = {vdd} * u(v(code) - 247.5)
bon248 unit_on248 0 v = {vdd} * u(v(code) - 248.5)
bon249 unit_on249 0 v = {vdd} * u(v(code) - 249.5)
bon250 unit_on250 0 v = {vdd} * u(v(code) - 250.5)
bon251 unit_on251 0 v = {vdd} * u(v(code) - 251.5)
bon252 unit_on252 0 v = {vdd} * u(v(code) - 252.5)
bon253 unit_on253 0 v = {vdd} * u(v(code) - 253.5)
bon254 unit_on254 0 v = {vdd} * u(v(code) - 254.5)

xarray vdd 0 vbp vcp out dump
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
+ unit_on240 unit_on241 unit_on242 unit_on243 unit_on244 unit_on245 unit_on246 unit_on247 unit_on248 unit_on249 unit_on250 unit_on251 unit_on252 unit_on253 unit_on254
+ trim0 trim1 trim2 trim3 trim4 unit_array
vdump dump 0 0
xload rbias out 0 matched_resistors
rbias_end rbias 0 1g

* one event-driven instance, so that the .dc starts each point from the one before
.model keep_newton adc_bridge(in_low={vdd/2} in_high={vdd/2})
akeep_newton [vdd] [keep_newton_d] keep_newton

.control
save v(out)
dc vcode 0 255 1
let out_mv = v(out) * 1e3
meas dc out_code0_mv find out_mv at=0
meas dc out_code128_mv find out_mv at=128
meas dc out_code255_mv find out_mv at=255
let span_mv = out_code255_mv - out_code0_mv
print span_mv
wrdata dac_sweep.txt v(out)
.endc
.end
