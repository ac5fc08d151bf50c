# Logic through the OpenROAD flow

loud_logic goes through the kit's stock OpenROAD-flow-scripts flow on sky130hd, set up in flow/config.mk and flow/constraint.sdc. The bench `python3 -m loud.flow` runs the flow in its own run folder (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=... NUM_CORES=2`), times the routed netlist again in OpenSTA at each corner, and prints the figures that the rows flow_violations, flow_setup_slack and flow_hold_slack judge. Its activity bench for power comes from `make rtl`, and `make flow` runs it through signoff.

## Set-up

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the front end of the project's own synthesis (make rtl) |
| SYNTH_ARGS | -noabc | abc inside yosys' own synth pass makes the counter a slow ripple chain |
| CORNERS | slow fast | the stock flow otherwise repairs at the typical Liberty only |
| SLOW_LIB_FILES | ss_100C_1v60 | below the 1.71 V supply and above 85 C |
| FAST_LIB_FILES | ff_n40C_1v95 | above the 1.89 V supply and below 0 C |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| CORE_UTILIZATION | 40 %, square, 2 um margin | a die of 160 um by 160 um |
| PLACE_DENSITY | 0.55 | |
| BUFFER_PORTS_ARGS | -buffer_cell sky130_fd_sc_hd__buf_2 | see below |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port budgets follow the built tree |
| PRE_*_TCL of each legalising step | flow/pad_tie_cells.tcl | conb_1 keeps one site clear on each side (npc.2) |

The SDC sets a 100 ns clock with 0.2 ns setup and 0.05 ns hold uncertainty, and 5 % derates early and late on cells and nets. Ports are driven by sky130_fd_sc_hd__buf_2, unit_on carries 25 fF and code 50 fF, as in the ramp bench's power estimate, and the fanout limit is 16. Port delays count from the mean clock arrival at the registers (at_mean_arrival of signoff's sdc.tcl). run arrives up to 30 ns after the edge, and the outputs must settle within 10 ns of it, long before the array is judged 60 ns after the edge. rst_n is released asynchronously into its own synchroniser, so it has a 10 ns bound and no hold check. The flow unsets SDC_FILE before the post-CTS hook, so config.mk passes the SDC's path as LOUD_SDC. The hook sets ::clock_tree_built, sources the SDC again, repairs timing and legalises.

## Measurement

The bench reads the figures below, and fails on a missing or unparsed report. violations is the sum of the first three.

| Figure | Source |
|---|---|
| drc_violations | entries of the detailed router's 5_route_drc.rpt |
| antenna_violations | the last antenna check (ANT-0002, nets) in the route log, after "Complete detail routing" |
| limit_violations | max slew and max capacitance violators, and max fanout violators from report_check_types, summed over both corners |
| setup_slack_ns, hold_slack_ns | worst slack at each corner in a session of its own, slow and then fast Liberty, the flow's SPEF and the committed SDC; the worst of the two |
| area_um2, die_area_um2 | Liberty area of the routed netlist's cells; DIEAREA of 6_final.def |
| logic_power_mw | typical Liberty with the routed netlist, its SPEF and propagated clock, and the ramp bench's activity |
| cpu_minutes, peak_memory_mb | the bench's child processes |

## Results

`signoff sim signoff/loud.toml flow --corner tt` in build/signoff/loud.sim.flow (2026-12-24) gave no violations, a setup slack of 8.31 ns (slow) and a hold slack of 0.093 ns (fast, 0.158 ns at slow), 11,972 um2 of cells on a die of 25,648 um2, and 0.226 mW of logic power, in 3.7 CPU-minutes, 2.5 minutes of wall time and 679 MB of peak memory (detailed routing). The synthesised netlist without wires or clock tree draws 0.142 mW, and the clock tree alone takes 0.093 mW. As in the ramp bench, the VCD annotates the 266 ports only, and OpenSTA propagates the activity inside.

## Traps met

- **Port buffers.** The stock buffer_ports chose sky130_fd_sc_hd__clkdlybuf4s15_1, a delay buffer, for all 266 ports. BUFFER_PORTS_ARGS names buf_2 instead.
- **DRC does not stop the flow.** With detailed routing cut to one iteration, the flow ended with status 0 and 174 shorts and spacing errors in 5_route_drc.rpt. The bench counts the report's entries, and fails on any line that it does not know.
- **Fanout count.** sta::max_fanout_violation_count crashes standalone OpenSTA 3.1.0 (segmentation fault) on the routed netlist. The bench counts the entries of `report_check_types -max_fanout -violators -verbose` and checks them against the worst fanout slack.
- **Antenna report.** check_antennas leaves drt_antennas.log empty when clean, and the route log's per-iteration DRC count appears only in verbose mode. Antennas are read from the ANT-0002 and ANT-0001 lines of the route log.
- **Hold after extraction.** The flow's hold repair found nothing to repair with its 0.1 ns margin on estimated parasitics, and the extracted design then has 0.093 ns at the fast corner. It is positive, and thin.
