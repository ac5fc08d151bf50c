# Trim procedure

LOUD has two static trims, set once on every die at final test at 27 C: the gain trim on gtrim[4:0], which sets the span, and the start trim on trim[4:0], which sets the level of code 0. With gain code g and start code t the output of code n is

    V(n, t, g) = (112 + t + n) * Vref * 480 / (255 * (465 + g))

The reference holds 14 unit sources and (17 + g)/32 of a unit from the gain trim's divider, so g = 15 gives 15 units and the span of Vref. The span moves from +3.2 % at g = 0 to -3.2 % at g = 31 in steps near 0.21 % (1.25 mV). One start code moves the start by one LSB (2.35 mV with Vref = 0.6 V), and the start codes cover about 16 LSB either side of 300 mV. The gain code also scales the start, by at most 4 LSB, which is why the gain is trimmed first.

The procedure finds the gain code whose span lies nearest 600 mV, then the start code whose start lies nearest 300 mV at that gain code, and stores both in the sensor's trim registers, which drive gtrim[4:0] and trim[4:0].

## Set-up

| Item | Setting |
|---|---|
| temperature | 27 C |
| vdd, dvdd | 1.8 V |
| vref | 0.6 V, source impedance 100 ohm or less |
| clk | 10 MHz, running |
| rst_n | high |
| run | low, so that the logic holds code 0 and the output rests at the start level; high for 256 clocks to read code 255 |
| measured node | out, with a DC voltmeter |

At DC no current flows into the column comparators, so out and the far end of the column ladder are at the same level. The voltmeter should integrate over at least 1 ms. The output noise is about 0.12 mV rms from 1 kHz to 1 GHz at tt (the noise bench), most of it flicker noise below 100 kHz, so a single reading scatters by about 0.05 LSB.

With run held high the count stops at 255 and holds there, so the level of code 255 is read after 256 clocks, and lowering run returns the output to code 0 after the retrace and the hold.

## Waiting times

The slowest node of LOUD is the array's gate line, vbp_array, which hangs behind vtoi's 100 kohm filter with a time constant near 7 us. It sets when a level can be read.

- After power-up and after vref is applied, wait at least 200 us before the first reading. In the start-up bench the far end is within 0.1 LSB of its final level 60 us after vref arrives at tt, and the margin covers the slow corners.
- After each write of the gain trim register, wait at least 60 us before reading. A change of gtrim moves the reference current, and so every unit current through vbp_array. In a transient of the whole circuit at tt with all ramp units on, gtrim stepped from 15 to 0 moved the far end by 29.1 mV and it settled within 0.5 LSB of its final level after 23.5 us, within 0.1 LSB after 35.0 us and within 0.01 LSB after 51.4 us.
- After each write of the start trim register, wait at least 50 us (seven time constants of vbp_array) before reading. Switching up to 16 trim units at once kicks vbp_array, and the kick must decay below 0.01 LSB. The output node itself settles within 200 ns.

The gtrim transient was a scratch deck of the whole circuit on the cells of commit 25e22b7 (an earlier cut of the gain trim, not in this history) and the extracted array, run once outside CI on 2026-12-25 with a 50 ns maximum step (2.2 CPU-minutes).

## Gain search

The span is the level of code 255 less the level of code 0. The gain search is a successive approximation on the five gain bits, from gtrim[4] down to gtrim[0]. Each bit is set in turn, and it is kept if the span with it set lies at or above 600 mV, because the span falls as g rises. After the fifth bit the code found and the next code above it are compared, and the one whose span lies nearer to 600 mV is kept. The search reads five or six codes, each at codes 0 and 255. The search is the function `search` in loud/gain.py.

## Start search

With the gain code stored, the start search is a successive approximation on the five start bits, from trim[4] down to trim[0]. Each bit is set in turn, and it is kept if the start with it set lies at or below 300 mV. After the fifth bit the code found and the next code above it are compared, and the one whose start lies nearer to 300 mV is kept. The search reads five or six codes at code 0. It is the function `search` in loud/trim.py.

With the waits above and 1 ms readings, the gain search takes about 12 readings and the start search about 6, about 25 ms a die.

## Storing and confirming

Both codes are written to the trim registers. The die is then reset (rst_n pulsed, run low), and after 60 us the start is read once more, and then the level of code 255. The die passes when the start lies within 1 LSB (2.35 mV) of 300 mV and the span within half an LSB of 600 mV.

## Trims outside their range

Before trim the start lies within about 8 LSB of 300 mV and the span within about 3 % of 600 mV, inside the trims' ranges. If the gain search ends at code 0 with the span still below 600 mV - 0.5 LSB, or at code 31 with the span above 600 mV + 0.5 LSB, or if the start search ends at code 0 with the start above 300 mV + 1 LSB, or at code 31 with the start below 300 mV - 1 LSB, the die is rejected as a trim failure and no code is stored. A span or start that far out points at a fault in vref, the reference loop or the array and not at ordinary mismatch.

## Results on the whole circuit

The trim bench runs both searches on the whole circuit, on transistors with the drawn array extracted, at 27 C, for five mismatch samples at each corner, every trial a DC solution: the gain trials from one .dc sweep that takes the gain register over its 32 codes at code 0, raises the code to 255 and takes the register back, and the start trials from one .dc sweep of the trim register at code 0 with the gain code found. Figures from the clean-clone CI run of commit 55daba7 (2026-12-25):

| Corner | Gain code found | Span before gain trim | Span error after gain trim | Start code found | Start error after both trims |
|---|---|---|---|---|---|
| tt | 13 to 17 | 597.29 mV to 602.10 mV | 0.047 LSB to 0.257 LSB | 15 or 16 | 0.039 LSB to 0.228 LSB |
| ss_cold | 13 to 17 | 597.30 mV to 602.15 mV | 0.082 LSB to 0.220 LSB | 15 or 16 | 0.026 LSB to 0.205 LSB |
| ff_hot | 13 to 17 | 597.24 mV to 602.01 mV | 0.027 LSB to 0.316 LSB | 15 or 16 | 0.061 LSB to 0.248 LSB |

Each search read five codes in every run: the gain search codes 8, 12, 14, 15 and 16, or 8, 12, 13, 14 and 16, or 16, 17, 18, 20 and 24, the start search 8, 12, 14, 15 and 16 or 16, 17, 18, 20 and 24. The span stays within 0.32 LSB of 600 mV and the start within 0.25 LSB of 300 mV in all 15 runs, against the rows' 0.5 LSB and 1 LSB. The gain bench gives the span over all 32 gain codes: 3.19 % to 3.25 % either side of code 15 and steps of 0.183 % to 0.258 % in the same run.
