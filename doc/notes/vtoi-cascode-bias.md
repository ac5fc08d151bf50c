# vtoi cascode bias

## First cut

The cascode bias is a diode-connected pfet_01v8 fed by two series nbias copies (about 4.4 uA at tt). The first cut used W = 2 um, L = 2 um, whose Vsg of 1.33 V put vcp at 0.47 V at tt. With the array at its top code (out_dac near 0.94 V) the cascodes sat in triode and out_dac settled at 0.48 V.

## Sizing

The window for vcp was taken from a sweep of one unit at out = 0.94 V, with vbp set by the reference loop, printing Vsd - Vdsat of the source and of the cascode. The balanced point tracks the threshold of pfet_01v8, so the diode is the same device at low overdrive. W = 15 um, L = 1 um balanced the first unit cell (cascode 2.4/0.5).

The unit cell's cascode later became pfet_01v8_lvt 6/1.5, whose larger Vsg moved the split at tt to 153 mV for the source and 283 mV for the cascode. The diode was then resized to W = 5 um, L = 1 um, which raises its Vsg by about 65 mV.

## Result

Saturation margins of an array unit at out_dac = 0.939 V (benches/vtoi.sp, probe unit on vbp_array and vcp, unit source 4.1/8.2):

| Corner | vcp (V) | Source margin (mV) | Cascode margin (mV) |
|---|---|---|---|
| tt | 0.652 | 215 | 224 |
| ss_cold | 0.528 | 165 | 214 |
| ff_hot | 0.818 | 254 | 209 |

The diode must be resized again whenever the unit cell's source or cascode changes.

## Replaced

The diode did not track the low-Vt cascode, which left 19 mV on the cascode at ff, 85 C, 1.71 V at the top code with trim 31 and gain trim 0. vcp now comes from a low-Vt replica of the unit's cascode under a resistor drop, described in the note "vcp re-split". The figures above are those of the diode.
