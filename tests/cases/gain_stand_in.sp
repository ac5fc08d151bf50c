Stand-in for the gain trim: far follows the transfer function of the code on the gtrim pins
* far = 300 mV at code 0 and 300 mV + (480 / (465 + g)) of 600 mV at code 255, the code read from
* unit_on254 and g from the pins
* at 1.8 V; the test adds the unit drive and the gain register
.param vdd = 1.8
rload0 gtrim0 0 1g
rload1 gtrim1 0 1g
rload2 gtrim2 0 1g
rload3 gtrim3 0 1g
rload4 gtrim4 0 1g
bfar far 0 v = 0.3 + v(unit_on254) / {vdd} * 0.6 * 480 / (465 + (v(gtrim0) + 2 * v(gtrim1) + 4 * v(gtrim2) + 8 * v(gtrim3) + 16 * v(gtrim4)) / {vdd})
