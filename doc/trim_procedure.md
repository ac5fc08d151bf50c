# Start trim procedure

The start of the ramp is set by the count of fixed and trim units that are on at code 0, so the start level is

    V(0, t) = (112 + t) * Vref / 255

for the trim code t on trim[4:0]. One trim code moves the start by one LSB (2.35 mV with Vref = 0.6 V). The nominal code 16 gives 301.2 mV, code 0 gives 263.5 mV and code 31 gives 336.5 mV, so the trim covers about 16 LSB either side of 300 mV. The span is set by the ratio of unit elements and is not trimmed.

The procedure runs once on every die at final test, at 27 C. It finds the trim code whose start lies nearest to 300 mV and stores it in the sensor's trim register, which drives trim[4:0].

## Set-up

| Item | Setting |
|---|---|
| temperature | 27 C |
| vdd, dvdd | 1.8 V |
| vref | 0.6 V, source impedance 100 ohm or less |
| clk | 10 MHz, running |
| rst_n | high |
| run | low, so that the logic holds code 0 and the output rests at the start level |
| measured node | out, with a DC voltmeter |

At DC no current flows into the column comparators, so out and the far end of the column ladder are at the same level. The voltmeter should integrate over at least 1 ms. The output noise is about 0.12 mV rms from 1 kHz to 1 GHz at tt (the noise bench), most of it flicker noise below 100 kHz, so a single reading scatters by about 0.05 LSB.

## Waiting times

The slowest node of LOUD is the array's gate line, vbp_array, which hangs behind vtoi's 100 kohm filter with a time constant near 7 us. It sets when a level can be read.

- After power-up and after vref is applied, wait at least 200 us before the first reading. In the start-up bench the far end is within 0.1 LSB of its final level 60 us after vref arrives at tt, and the margin covers the slow corners.
- After each write of the trim register, wait at least 50 us (seven time constants of vbp_array) before reading. Switching up to 16 trim units at once kicks vbp_array, and the kick must decay below 0.01 LSB. The output node itself settles within 200 ns.

## Search

The search is a successive approximation on the five trim bits, from trim[4] down to trim[0]. Each bit is set in turn, and it is kept if the start with it set lies at or below 300 mV. After the fifth bit the code found and the next code above it are compared, and the one whose start lies nearer to 300 mV is kept.

The search measures five or six distinct codes, because code 16, the first trial, is also the nominal code, and the code above the result has often been measured already. With the waits above and a 1 ms reading, a die takes about 8 ms. The search and its choice of the nearer code are the function `search` in loud/trim.py, which the trim bench runs on the whole circuit.

## Storing and confirming

The code found is written to the trim register. The die is then reset (rst_n pulsed, run low), and after 50 us the start is read once more at the stored code. The die passes when that reading lies within 1 LSB (2.35 mV) of 300 mV.

The same set-up can screen the span. With run held high the count stops at 255 after 256 clocks, and the difference between that level and the start must lie between 582 mV and 618 mV.

## Start outside the trim range

Before trim the start lies within about 8 LSB of 300 mV, well inside the trim's range. If the search ends at code 0 with the start still above 300 mV + 1 LSB, or at code 31 with the start still below 300 mV - 1 LSB, the start lies outside the trim range. That die is rejected as a start-trim failure and no code is stored. A start that far out points at a fault in vref, the reference loop or the array and not at ordinary mismatch.

## Results on the whole circuit

The trim bench runs this search on the whole circuit with the extracted array at tt, ss_cold and ff_hot, five mismatch samples each, at 27 C, and then reads the trimmed start from 0 C to 85 C in steps of 5 C. Every trial is a DC solution at code 0: one .dc sweep of the trim register over its 32 codes gives the start at each code, and the search reads its trials from that sweep. The figures below are from the trim bench's fifteen runs in the CI run of commit d83b2b1 (`.ci/run` on a clean clone with an empty HOME, from 23:26 UTC on 2026-12-24). In every run the search measured five codes.

| Corner | Start before trim (mV) | Stored code | Error after trim (LSB) | Drift from 0 C to 85 C (LSB) |
|---|---|---|---|---|
| tt | 298.13 to 303.98 | 14 to 17 | 0.17 to 0.27 | 0.008 to 0.032 |
| ss_cold | 298.02 to 304.06 | 14 to 17 | 0.17 to 0.23 | 0.010 to 0.033 |
| ff_hot | 298.23 to 303.90 | 14 to 17 | 0.14 to 0.30 | 0.012 to 0.042 |

The worst error after trim is 0.30 LSB against the specification's 1 LSB, at ff_hot mismatch sample 4. It is set by the trim's own step of one LSB, so the nearer of two codes is always within about half an LSB. The bench's trials are DC solutions and need no wait; the waits above are for a tester, where vbp_array must settle.

![start against trim code](plots/start_trim.png)

The curve of start against trim code is the trim bench's own sweep of the 32 codes at 27 C for mismatch sample 1 at each corner in that CI run (`make plots`).
