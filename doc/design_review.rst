Design review
=============

Before any circuit existed, concrete cases were worked through the plan by hand from the kit's
model files, and a second pass over the plan added two cases on the logic's interface. Every
finding below held for the plan as it was, and each has its fix in the design. Where the covering test
is not built yet, the row says so and the item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 9 22 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The V-to-I amplifier would drive the whole array's gate line.
     - With every source gate on miller_amp's second stage (27 pF to 52 pF) and a 3 pF Miller
       capacitor, the loop crosses over far above that pole, near 7 degrees of phase margin.
     - serious
     - miller_amp drives only the 15 reference gates on a local vbp. The array's vbp_array sits
       behind a 100 kohm res_high_po with its decoupling, a pole near 30 kHz outside the loop.
     - vtoi_stability (stab_vtoi bench) at every corner, with the resistor bank and the full
       array as loads.
   * - 2
     - The buffer's NMOS input pair would turn on mid-ramp.
     - nfet_01v8 conducts from a common mode of 0.55 V to 0.7 V (codes 85 to 170), so the offset
       moves from one pair's to the mean of both: a step with a sigma near 0.54 LSB.
     - serious
     - The PMOS low-Vt pair, its well tied to its source, carries 0.28 V to 0.96 V at every
       corner. The NMOS pair runs at about a hundredth of the PMOS tail current (row 30).
     - inl_mismatch (8 samples at typical); the static bench prints the buffer's offset change
       across the range (offset_change_mv); the block bench buffer_offset at 8 samples and three
       corners.
   * - 3
     - A ramp could restart during the retrace.
     - With run low for one clock, code 0 would last 100 ns while the far end is still about
       150 mV above the start, so every column below the falling ramp trips at once. A reset
       pulse mid-ramp does the same.
     - serious
     - After run falls or reset is released, the logic holds code 0 for four clocks whatever run
       does.
     - The ramp bench drops run for exactly one clock after the top code and judges the start
       level at the end of the hold and the first 20 steps of the second ramp; it prints the
       retrace settling time and its margin to the hold. logic_bench drives run high at every
       clock of the hold, drops run mid-ramp and pulses rst_n mid-ramp, and checks the four clocks
       of code 0 before each ramp.
   * - 4
     - vtoi could rest at zero current.
     - With vdd ramping from 0 V the gate line follows vdd, and an amplifier biased from the
       reference current has no tail, so zero current is stable. A late vref leaves it there, and
       the buffer, biased the same way, leaves out undriven.
     - serious
     - A fixed bias branch, a res_high_po into an NMOS diode, biases miller_amp and ramp_buffer.
     - startup at every corner, from every node at 0 V with vref arriving after vdd; out is
       printed before vref arrives.
   * - 5
     - The full ramp costs more CPU than planned.
     - About 18,500 unknowns for the array; 20 to 65 CPU-minutes a corner against 15 planned.
     - serious
     - A 25-step slice was timed at ss_cold before the ramp bench was fixed; it put an unbroken ramp
       near 43 minutes a corner, so the ramp ran in four overlapping segments with the count preset
       by the d_cosim wrapper, two simulations at a time. KLU and 0.5 ns edges. With the default
       reltol in the ramp and the drawn array's dummies left out, one unbroken run costs no more
       than the segments, and the ramp is one run again (row 29).
     - The CPU time of every bench is recorded in the README. On the schematic array the segmented
       ramp at tt agreed with one unbroken run within 0.002 LSB.
   * - 6
     - code would run one clock ahead of the output.
     - Loading code from the count and unit_on from a retiming register would let every column
       latch a code one LSB high, which the start trim cannot see.
     - moderate
     - unit_on and code leave the same register stage.
     - The ramp bench decodes code at every clock edge, requires the expected sequence, and judges
       the far end against the settled level of that code. logic_bench checks on every cycle that
       the popcount of unit_on equals the decoded code.
   * - 7
     - The INL budget had no margin.
     - The contributors summed to 0.51 LSB against 0.5 LSB, and a 1 % unit sigma gave a model
       yield near 98 %.
     - moderate
     - The source grew to 4.1 um by 8.2 um, the buffer's gain to above 80 dB, and the NMOS pair is
       starved.
     - inl_mismatch at 8 samples; model_yield (stretch) over 1000 instances of the model.
   * - 8
     - The logic's power was under half its real value.
     - dfxtp_1 takes about 40 fJ a cycle, so 255 output flops at 10 MHz draw about 0.1 mW.
     - moderate
     - The logic is budgeted at 0.15 mW within a total of 1.68 mW.
     - power (ramp bench at tt): the analog supply over the full ramp plus the synthesised logic's
       power from the kit's typical Liberty with the run's switching activity.
   * - 9
     - The unit cell's headroom is thin at ss_cold.
     - The switch's body effect puts the cascode's drain near 1.05 V to 1.1 V at the top code,
       leaving about 0.1 V.
     - moderate
     - The switch is budgeted at 0.15 V, and the cell is checked at the output level of code 255
       with trim 31.
     - The cell bench prints the source and cascode margins with the output at 0.94 V; inl and
       span at ss_cold. The crossing run at ss, 0 C and 1.71 V outside CI has not been run yet.
   * - 10
     - A binary code[7:0] is latched at asynchronous comparator decisions.
     - A column whose comparator trips as code goes from 127 (01111111) to 128 (10000000) sees all
       eight bits change with different delays, so its memory can keep 255 or 0.
     - serious
     - code[7:0] is Gray coded, straight from its own flops in the output register, so one bit
       changes a step.
     - The ramp bench decodes the Gray code at every edge. logic_bench decodes it on every cycle
       and checks that exactly one bit changes per ramp step.
   * - 11
     - No block owned the gradient-cancelling switching order.
     - If unit_on[k] meant the k-th unit to switch in the logic and a physical site in the layout,
       rows would fill from one edge; a 1 % linear gradient then adds about 0.32 LSB of INL. A
       popcount check accepts any order, and a decoder that swaps many units in one step.
     - moderate
     - unit_on[k] is high exactly when the count is above k. Only the array's placement maps k to
       a symmetric site.
     - logic_bench checks the full unit_on vector against the count on every cycle. The array
       bench array_map reads the drawn site map back from the extracted netlist and
       checks that every unit_on line reaches exactly one site.

Review of the first landed circuit and of the plan for the drawn array
----------------------------------------------------------------------

The landed circuit and the plan for the drawn array were read again and the cases below worked by
hand. Rows 12 to 22 came from that reading; rows 23 to 25 were met while building the array.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 22 24

   * - #
     - Finding
     - Failing case
     - Fix
     - Test or run that covers it
   * - 12
     - Settling was judged by one sample 60 ns after each edge.
     - A step inside 0.5 LSB at 60 ns that rings out of it at 80 ns passed.
     - settle_error_lsb is the worst error from 60 ns after the edge to the next edge.
     - The measurement's tests include a step that rises by 0.7 LSB at 80 ns; settling at every
       corner.
   * - 13
     - Each fixed-code deck repeated 255 register lines.
     - stab_vtoi.sp was 641 lines, about 510 of them the register.
     - One generated part, benches/parts/code_register.spice, holds the register at a .param code
       through 200 ohm on the logic supply.
     - stab_vtoi, stab_buffer, noise and startup gave their earlier figures at tt.
   * - 14
     - The staircase was compared with .op only at codes 0 to 5.
     - vbp_array settles with a time constant near 7 us, so a slow drift would not show near code 0.
     - Compared at codes 127, 128 and 255 at tt: within 0.013 LSB on the schematic array and
       within 0.008 LSB on the extracted array.
     - The note on the static sweep's convergence.
   * - 15
     - Simulation output was committed under build/ and a note still said FIXME.
     - A clean clone carried a stale run folder.
     - The folder is no longer tracked and the note is brought up to date.
     - ``git ls-files build`` prints nothing.
   * - 16, 22
     - CI time grows with extraction.
     - The extracted array makes the whole-circuit static run about 1.6 times slower (20.7 against
       about 13 CPU-minutes at tt).
     - The whole circuit keeps capacitance-only extraction and the two configurations run side by
       side; every bench's CPU is recorded in the README.
     - The CI run's wall time.
   * - 17
     - The span spread by about 1 % under mismatch.
     - Eight samples ran from 592.7 mV to 612.2 mV, mostly miller_amp's offset.
     - A standard-Vt 24/3 input pair with an 8/8 load, which gave a span sigma of 0.195 %. The
       pair is now low-Vt 40/4, for the tail's headroom (finding 26 of the review of the built
       specification, below).
     - span_mismatch, a row of the project's own at eight samples.
   * - 18
     - The unit_on lines could kick vbp_array.
     - 0.3 fF from each line moves every unit current by about 1 % through the hold.
     - vdd shields under, beside and over the column channels and the driver.
     - array_coupling (at most 2.5 fF); the first cut had 19.6 fF, the shielded array 1.1 fF.
   * - 19
     - The array's own row could not fail.
     - With capacitance only and a stiff bias, the extracted levels equal the schematic's.
     - unit_array.toml extracts resistance too, and its bench biases the gate line through the
       same 100 kohm filter as vtoi.
     - array_inl.
   * - 20
     - The site map was checked only against the script's own table.
     - LVS accepts any permutation of identical cells.
     - The array bench follows each unit_on line through the extracted netlist to the position of
       its unit source and computes the gradient INL of that drawn map.
     - array_gradient_x and array_gradient_y (at most 0.1 LSB); the planted layout fault fills
       the ramp rows in row order.
   * - 21
     - A reset test with run at X proves nothing on RTL.
     - An if on an X run takes its else branch.
     - run is X only while rst_n is low.
     - logic_reset, on the RTL and on the routed netlist with the kit's cell models, with run
       held at 0 and at 1 after the release.
   * - 23
     - The stability decks read a leading phase as a large margin.
     - With miller_amp's capacitor on the mirror's diode node, stab_vtoi printed 257 degrees.
     - A reading above 180 degrees is taken as the margin less 360 degrees.
     - The planted circuit fault miller_cap_wrong_node against vtoi_stability.
   * - 24
     - out couples to vbp_array inside the drawn array.
     - The first drawn array had about 288 fF from out to vbp. The coupling current flows through
       the 100 kohm filter, which moved vbp by about 0.2 mV over the static staircase and gave a
       DNL step of 0.37 LSB at code 128, where the second staircase starts from a fresh operating
       point; at 10 MHz the shift is about three times larger.
     - vbp shielded by vdd from out as from the unit_on lines.
     - dnl and settling on the extracted array; the array bench prints the out-to-vbp coupling.
   * - 25
     - The crossings of the operating ranges.
     - ss transistors with low passives and ff transistors with high passives, at 1.71 V, 0 C and
       85 C, and eight mismatch samples at ff_hot.
     - Nothing missed. The unit's output resistance is 0.89 Gohm at ss, 85 C against the 1 Gohm of
       the INL budget, and the buffer's offset change reaches 0.23 LSB in one sample against its
       0.10 LSB share (row 30).
     - The note on the crossing runs.
   * - 26
     - The array bench's .dc on the array extracted with resistance cannot finish in CI.
     - KLU's factor of the extracted matrix fills in 3.15 to 4.0 million entries, so a corner needs
       about 75 CPU-minutes.
     - The sweep runs on a copy reduced for operating points: nets without channel current become
       one node, the current path keeps its resistors with dangling, series and parallel pieces
       reduced exactly, and capacitors and shorted dummies are left out. About 5 CPU-minutes a
       corner at tt.
     - array_inl at every corner; the reduction's tests; the note on the array bench.
   * - 27
     - The array's operating point has a false solution.
     - At ss_cold the .dc converged with vbias and vbp near -145 kV, where the sources are fully on
       and the cascodes alone set the currents, and printed an INL of 108 LSB.
     - A node set of 0.5 V on vbias and vbp starts the operating point near the bias.
     - The array bench fails when out or vbp leaves the supply.
   * - 28
     - The dummies of the drawn array cost CPU in every whole-circuit run.
     - The 688 shorted transistors of the ring were 15 % of a static run's CPU.
     - The static, ramp and trim benches simulate signoff's netlist without transistors whose pins
       are all on one node.
     - The same levels to the last digit on a 16-code slice; the note on the CPU of the whole
       circuit on the drawn array.
   * - 29
     - The segmented ramp misjudges settling on the drawn array.
     - vbp_array carries a slow memory of the ramp: it sags by 15 uV over the first half and sits
       28 uV high after the retrace. A preset segment starts from an operating point instead, and
       read up to 0.043 LSB high at tt, or 0.037 LSB low with the preset units held through the
       operating point.
     - The ramp runs as one transient from reset through the retrace and 20 steps of a second ramp,
       beside its two staircases: 43.1 CPU-minutes at tt against 45.3 for the segments.
     - The note on the ramp bench's CPU time and segments; the bench's tests on a synthetic ramp.

Findings while building the model, the logic's benches and the flow
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 22 24

   * - #
     - Finding
     - Failing case
     - Fix
     - Test or run that covers it
   * - 30
     - The buffer's offset moved by more than its INL share under mismatch.
     - Once the starved NMOS pair conducts it takes about 7 % of the input transconductance, and
       the offset moves by that share times the offset of the rest of the amplifier, up to
       0.55 mV (0.23 LSB) in one static sample against the 0.10 LSB share. A 16/4 pair left
       0.255 mV and a halved tail 0.311 mV on the block bench.
     - The NMOS tail at a quarter, about 1 uA, with the 4/1 pair kept: at most 0.170 mV over
       8 samples at each corner on the block bench. Removing the pair met it too, but the
       specification names a complementary input.
     - The block bench buffer_offset; offset_change_mv of the static bench at 8 samples
       (at most 0.220 mV over the eight samples in the CI run of commit a5dcc03); the note on the buffer's offset change.
   * - 31
     - A reset test on RTL alone cannot see a register without reset.
     - With the hold register's reset removed by hand, the RTL gave no unknown output while the
       gate-level netlist gave 153,488.
     - The reset test runs on the routed netlist with the kit's functional cell models as well.
     - logic_reset.
   * - 32
     - The flow exits cleanly with routing faults left.
     - A run cut to one routing iteration left 174 DRC errors and returned 0.
     - The flow bench counts the detailed router's DRC report, the antenna check and the slew,
       capacitance and fanout violators at both corners itself.
     - flow_violations; the flow bench's tests on cut and garbled reports.
   * - 33
     - Hold at the fast corner is repaired on estimated wiring.
     - The flow's margin of 0.1 ns left 0.093 ns after extraction at the fast Liberty.
     - None needed: the slack is positive at both corners with the 5 % derate. A larger
       HOLD_SLACK_MARGIN is the lever if it falls.
     - flow_hold_slack.
   * - 34
     - No minimum column load was given.
     - ramp_buffer is a single stage compensated by its load; a lighter ladder lowers its phase
       margin.
     - The datasheet sets the full ladder as the minimum load.
     - buffer_stability, on the full ladder only.

Review of the built specification
---------------------------------

"Design review of the LOUD plan", in its section "Review of the built specification, and of the plan for
the gain trim and the 20 MHz step", found the faults below in commit 5e93948 and its clean-clone CI
run. The rows keep that review's numbers, so rows 30, 31 and 33 below are that review's findings
and not the rows of the same numbers in the section above. Its findings 27 to 35 concern the
reference bank's layout, the gain trim and the 20 MHz step, and are answered with that work;
findings 30, 31 and 33 came with the gain trim and stand in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 22 24

   * - #
     - Finding
     - Failing case
     - Fix
     - Test or run that covers it
   * - 23
     - A verdict depended on the machine's load.
     - The array bench at ss_cold ran past its 30-minute time-out with every .dc point in gmin
       stepping, so unit_array.toml ended SIGNOFF FAIL on a commit that had passed at landing.
     - Every .dc deck holds one event-driven instance, so each point starts by Newton from the
       point before. Each .dc bench prints its points in gmin stepping, held at 4 by rows of the
       project's own, and every bench's minutes key is at least three times its CPU.
     - static_gmin, static_gmin_mismatch, ramp_gmin, model_gmin, trim_drift_gmin and array_gmin,
       at most 3, in the CI run of commit d83b2b1. trim_gmin reached 11 there and is on the pending
       list (the note "Trim sweep: gmin stepping at the trim pins' steps"); the note "Static code
       sweep: gmin stepping at every code".
   * - 24
     - The static rows read a staircase that had not settled.
     - The staircase's DNL of 0.0087 LSB sat at code 127, where its second half started from a
       fresh operating point, and its INL (0.0182 LSB) carried vbp_array's slow tail.
     - Static levels from one .dc of the whole circuit over its 256 codes at every corner and
       sample. The trim trials, the model's transistor sweep and the ramp's settled levels are DC
       solutions too.
     - inl, dnl, span and their mismatch rows in the CI run of commit d83b2b1; the staircase beside the .dc and the
       .dc against .op in the note on the static sweep.
   * - 25
     - CI took 2.5 times the specification's aim, and its longest runs started last.
     - About 520 CPU-minutes, 72 to 87 minutes on 8 cores against an aim of 30.
     - The locked rows reordered so that the ramp and the model start first, the static, trim
       and array sweeps as converging .dc solutions, and a digital clock for the ramp.
     - The bench table of the README and the CPU total that .ci/run prints, from the CI run of
       commit d83b2b1: 38.3 minutes and 177.4 CPU-minutes. The ci_time row of the pending list
       holds the aim while it is not met.
   * - 26
     - miller_amp's tail ran in triode at ss_cold.
     - The standard-Vt 24/3 pair left 29 mV across the tail against 0.20 V of saturation
       voltage, and the vtoi bench read -162.8 mV of margin there.
     - A low-Vt 40/4 pair, with Cc at 9.8 pF and about 31 kohm of nulling resistance to keep
       the crossover and the gain margin.
     - vtoi_tail_margin (at least 100 mV at every corner), vtoi_stability, span and
       span_mismatch in the CI run of commit d83b2b1; the note "miller_amp's tail at ss_cold".
   * - 30
     - The gain trim's range rested on fractions that the plan let drift.
     - Any monotonic step between 0.1 % and 0.3 % was allowed, and a uniform 0.19 % step gives
       2.85 % of range against the row's 3 %.
     - The fractions come from two unit sources into a divider of 64 identical devices, each 1/32
       of a unit, so their ratio to a unit tracks over corners; the range row stays at 3 % either
       side.
     - gain_trim_range (3.230 % at ss_cold, the least of the three corners) and gain_trim_steps
       (0.183 % to 0.258 % over the corners and 15 mismatch samples) in the CI run of commit
       55daba7; the model's gain term in the note "Model of errors and noise".
   * - 31
     - Trim trials as transients could not fit CI.
     - A change of gtrim moves vbp_array with a 7 us time constant, and 15 runs of about 10
       transient trials each exceed the budget.
     - Every trim trial is a DC solution: the gain trials from one .dc sweep of the gain register
       at codes 0 and 255, the start trials from one .dc sweep of the trim register. One transient
       gtrim step at tt, run outside CI, gives the wait for the procedure.
     - span_trimmed (at most 0.316 LSB, ff_hot sample 5) and start_trimmed (at most 0.248 LSB,
       ff_hot sample 2) in the CI run of commit 55daba7; the gtrim step of 29.1 mV, within
       0.01 LSB after 51.4 us, in the document "Trim procedure" (Waiting times).
   * - 33
     - The unit's cascode margin was thin at ff, 85 C, 1.71 V.
     - At the top code with trim 31 the cascode had 45 to 65 mV; vcp came from a standard-Vt
       diode that did not track the low-Vt cascode, and g = 0 raises the top to 0.97 V.
     - vcp from a low-Vt replica of the unit cascode under a drop of 10.4 Iu R, so the unit source
       sits near 0.41 V at every corner.
     - unit_cascode_margin (166.3 mV at ss_cold, the least of the three corners) in the CI run of
       commit 55daba7; the crossing at ff, 85 C, 1.71 V run once outside CI: 121 mV on the
       cascode and 126 mV on the source (the note "vcp re-split"). The re-split left vcp slow
       after a retrace, which now sets the worst settling figure (the note "vcp kicked by the
       retrace: the start of the second ramp").
