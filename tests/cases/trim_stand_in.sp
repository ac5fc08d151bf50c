Stand-in for the start trim: far sums the trim pins with binary weights
* start(code) = 0.300 V + (code - 16 + 5.4) * 0.6 V / 255 at 27 C with the pins at 1.8 V; the test adds the
* trim register's lines, whose 1 kohm completes each pin's binary weight, and rbase's tc1 moves the start with temperature
.param vdd = 1.8
.param lsb = {0.6 / 255}
.param base = {(0.300 + (5.4 - 16) * lsb) * 765 / 734}
vbase base_source 0 {base}
rbase base_source far {1.6meg / 734} tc1=1e-3
rpin0 trim0 far 1.599meg
rpin1 trim1 far 799k
rpin2 trim2 far 399k
rpin3 trim3 far 199k
rpin4 trim4 far 99k
