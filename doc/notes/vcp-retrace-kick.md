# vcp kicked by the retrace: the start of the second ramp

## Seen

In the clean-clone CI run of commit e2cf54f (of an earlier cut of the gain trim, not in this history; the CI run of commit 55daba7 gave the same three figures and codes) the ramp bench's worst settling error sat at the start of the second ramp, after the retrace and the four-clock hold: 0.197 LSB at tt (code 0), 0.130 LSB at ss_cold (code 1) and 0.318 LSB at ff_hot (code 0), against 0.034 LSB (tt) and 0.051 LSB (ss_cold) in the CI run of commit d83b2b1, before the vcp re-split. The settling row (at most 0.5 LSB) is still met. In that run's ff_hot waveform the far end lay 0.341 LSB above the static level of its code 200 ns after the retrace (code 0), 0.320 at 300 ns (code 0), 0.297 at 500 ns (code 2), 0.238 at 1 us (code 7) and 0.128 at 2 us (code 17), and at tt 0.221, 0.198, 0.157, 0.114 and 0.051 LSB, so the first steps of the second ramp carry a tail that decays over a few microseconds.

## Cause

Scratch decks outside CI on 2026-12-25: the ff_hot levels deck of that CI run with all 255 ramp units switched off in 0.5 ns at 100 ns (from code 255 to code 0, as at the retrace), a 3.1 us transient with a 5 ns maximum step, vtoi's cell file changed as named, each run once:

| vtoi | far end above code 0 at +200 ns / +500 ns / +1 us / +3 us, LSB | vcp at +200 ns, mV | vbp_array at +200 ns, mV |
|---|---|---|---|
| as built | 0.357 / 0.295 / 0.210 / 0.024 | -17.6 | -0.38 |
| 20 pF more on vcp, to vdd | 0.140 / 0.128 / 0.109 / 0.051 | -6.5 | -0.15 |
| 10 pF on the replica's source (cascode_source), to vss | 0.253 / 0.203 / 0.158 / 0.045 | -12.4 | -0.27 |
| an NMOS capacitor of 30 by 40 um there | not finished, stopped | | |
| vcp held by an ideal source at its operating point | 0.003 / 0.005 / 0.004 / 0.003 | 0 | -0.007 |
| the replica branch at ten times its current (copies, sinks, replica 10 times wider, drop segments 10 times wider) | 0.250 / 0.061 / 0.000 / -0.012 | -7.4 | -0.28 |

All 255 unit cascodes switching at once pull vcp down by about 19 mV, through their gate capacitance. Since the re-split, vcp is the gate of a diode-connected low-Vt replica that carries two unit currents. The kick with 20 pF added (6.7 mV against 19 mV) puts about 11 pF on vcp, and its decay of about 2 us then points to about 180 kohm, so vcp returns slowly and, through the unit sources' drains, drags vbp_array with it. With vcp held by an ideal source the kick is gone, so vcp is the whole cause. Neither more capacitance on vcp nor a decoupled replica source fixes it alone; a replica at ten times the current returns in about 300 ns.

## Fix

Not made in the gain trim's issue, whose rows are all met with it. vcp needs a driver whose impedance is low for about 1 us after a retrace, a follower or a replica at a larger current with its drop kept, with the retrace and the hold of the 20 MHz step (design review, finding 28), where a 50 ns step leaves less room. Until then the settling row's worst figure is this tail.
