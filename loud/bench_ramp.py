"""Whole ramp on transistors with its logic, judged at the far end of the columns.

The settled level of every code comes from a .dc sweep of the same circuit,
run beside the ramp. The logic-driven ramp at 10 MHz runs unbroken from
reset through all 255 steps, the retrace, the hold and the first steps of a
second ramp, because vbp_array carries a slow memory of the ramp so far (the
note "Ramp bench: CPU time and segments").
"""

import argparse
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from loud import LSB, gray_to_binary
from loud.decks import (RAMP_UNITS, ROOT, active_netlist, code_sweep_deck, read_code_sweep, simulate_all, sweep_effort,
                        whole_circuit)
from loud.logic_power import logic_power_mw
from loud.steps import sample, settle_errors, settling_time, step_errors
from loud.waves import figure, read_columns

LOGIC = ROOT / "build" / "rtl" / "loud_logic_cosim.vvp"
TOP = RAMP_UNITS

PERIOD = 100e-9
FIRST_EDGE = 50e-9
RESET_RELEASE = 120e-9
HOLD_CLOCKS = 4
JUDGE_DELAY = 60e-9
SECOND_RAMP_STEPS = 20

# from reset: the synchroniser takes edges 1 and 2, the hold edges 3 to 5, code 1 is loaded on edge 6
FIRST_STEP_EDGE = 6


@dataclass
class Ramp:
    steps: int               # steps of the first ramp, all judged; 255 goes on through the retrace

    @property
    def retrace(self):
        return self.steps == TOP

    def expected_codes(self):
        """Code loaded by each clock edge."""
        codes = [0] * FIRST_STEP_EDGE + list(range(1, self.steps + 1))
        if self.retrace:
            codes += [TOP] + [0] * HOLD_CLOCKS + list(range(1, SECOND_RAMP_STEPS + 1))
        return codes

    def edge_time(self, index):
        return FIRST_EDGE + index * PERIOD

    def timeline(self):
        """Run's fall and rise (None when it stays high) and the end of the simulation."""
        codes = self.expected_codes()
        top = codes.index(self.steps)
        if not self.retrace:
            return None, None, self.edge_time(top) + PERIOD
        # run is low at exactly one edge, after the top code has been held for one clock
        fall = self.edge_time(top + 1) + 30e-9
        return fall, fall + PERIOD, self.edge_time(top + 2 + HOLD_CLOCKS + SECOND_RAMP_STEPS - 1) + PERIOD


def ramp_deck(header, netlist, ramp):
    fall, rise, stop = ramp.timeline()
    if fall is None:
        run_source = "vrun run_source 0 {dvdd}"
    else:
        run_source = (f"vrun run_source 0 pwl(0 {{dvdd}} {fall * 1e9:.6g}n {{dvdd}} {fall * 1e9 + 0.5:.6g}n 0"
                      f" {rise * 1e9:.6g}n 0 {rise * 1e9 + 0.5:.6g}n {{dvdd}})")
    reset_source = (f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE * 1e9:.6g}n 0"
                    f" {RESET_RELEASE * 1e9 + 0.5:.6g}n {{dvdd}})")
    outputs = [f"unit_on{k}" for k in range(RAMP_UNITS)] + [f"code{bit}" for bit in range(8)]
    phase = 360 * (0.5 - FIRST_EDGE / PERIOD) % 360
    lines = [
        f"LOUD ramp at 10 MHz with its logic, {ramp.steps} steps",
        whole_circuit(header, netlist),
        "* reset and run through 50 ohm, 0.5 ns edges",
        reset_source,
        "rreset reset_source rst_n 50",
        "creset rst_n 0 20f",
        run_source,
        "rrun run_source run 50",
        "crun run 0 20f",
        "",
        "* The clock is digital, because each corner of an analog pulse cuts the time step.",
        "* ngspice's d_osc ignores rise_delay and switches exactly on its period.",
        f".model clock d_osc(cntl_array=[0 1] freq_array=[{1 / PERIOD:.6g} {1 / PERIOD:.6g}] duty_cycle=0.5"
        f" init_phase={phase:.6g})",
        "aclock 0 clk_d clock",
        "",
        "* logic in Icarus, its outputs 2 ns after the clock; one threshold, so that no X reaches it",
        ".model threshold adc_bridge(in_low={dvdd/2} in_high={dvdd/2})",
        "acontrol [rst_n run] [rst_n_d run_d] threshold",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{LOGIC}\"] delay=2n",
        "alogic [clk_d rst_n_d run_d] [" + " ".join(f"{name}_d" for name in outputs) + "] logic",
        "",
        "* output register pins, one bridge each, 200 ohm drive",
        ".model register_pin dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.5n t_fall=0.5n)",
    ]
    for name in outputs:
        lines.append(f"a{name} [{name}_d] [{name}_pin] register_pin")
        lines.append(f"r{name} {name}_pin {name} 200")
    lines.append("* column memories' code inputs")
    lines += [f"c{name} {name} 0 50f" for name in outputs[RAMP_UNITS:]]
    codes = " ".join(f"v(code{bit})" for bit in range(8))
    lines += [
        "",
        "* default reltol: the samples 60 ns after each edge lie within 0.001 LSB of those at reltol=1e-4",
        ".option klu rshunt=1e12",
        "",
        ".control",
        f"save v(far) i(vsupply) {codes}",
        f"tran 0.5n {stop * 1e9:.6g}n 0 5n",
        f"wrdata ramp.txt v(far) i(vsupply) {codes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@dataclass
class Judged:
    errors: dict        # ramp code or ("second", code) or ("start", ramp) -> settle error in LSB
    samples: dict       # ramp code -> (level at edge + 60 ns, level of the code before, same run)
    retrace_settle: float | None
    charge: float       # supply charge over the steps of the first ramp
    span: float         # time that the charge covers


def judge_ramp(folder, ramp, levels, dvdd):
    table = read_columns(folder / "ramp.txt", 2 * 10)
    time = table[:, 0]
    far, supply = table[:, 1], table[:, 3]
    bits = np.column_stack([table[:, 5 + 2 * bit] for bit in range(8)])

    expected = np.array(ramp.expected_codes())
    edges = ramp.edge_time(np.arange(expected.size))
    if edges[-1] + PERIOD / 2 >= time[-1]:
        raise SystemExit(f"{folder.name}: the run ends at {time[-1] * 1e9:.6g} ns, before its last step")
    gray_bits = np.column_stack([sample(time, bits[:, bit], edges + PERIOD / 2) for bit in range(8)]) > dvdd / 2
    codes = gray_to_binary((gray_bits * (1 << np.arange(8))).sum(axis=1))
    if not np.array_equal(codes, expected):
        wrong = np.nonzero(codes != expected)[0][0]
        raise SystemExit(f"{folder.name}: edge {wrong} loaded code {codes[wrong]}, expected {expected[wrong]}")

    at = sample(time, far, edges + JUDGE_DELAY)
    # each step is judged from 60 ns after its edge until the next edge
    ends = np.append(edges[1:], min(edges[-1] + PERIOD, time[-1]))
    errors = settle_errors(time, far, edges, ends, codes, levels, JUDGE_DELAY, LSB)
    judged = Judged({}, {}, None, 0.0, 0.0)
    second = False
    for index in range(1, edges.size):
        code, before = codes[index], codes[index - 1]
        if code == 0 and before == TOP:
            second = True
            judged.retrace_settle = settling_time(time, far, edges[index], levels[0], LSB / 2,
                                                  stop=edges[index + HOLD_CLOCKS])
        if code != before + 1:
            continue
        judged.errors[("second", code) if second else code] = errors[index]
        if code == 1:
            judged.errors[("start", int(second))] = errors[index - 1]
        if not second:
            judged.samples[code] = (at[index], at[index - 1])
            window = (time >= edges[index]) & (time <= edges[index] + PERIOD)
            judged.charge += -np.trapezoid(supply[window], time[window])
            judged.span += time[window][-1] - time[window][0]
    return judged


def worst_step(errors):
    """Key and signed error of the step whose error is largest in magnitude."""
    if not errors:
        raise ValueError("no step was judged")
    key = max(errors, key=lambda key: abs(errors[key]))
    return key, errors[key]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=TOP,
                        help="steps of the first ramp; fewer than 255 stops there, without the retrace")
    args = parser.parse_args()
    if not 2 <= args.steps <= TOP:
        raise SystemExit("--steps must lie between 2 and 255")

    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = active_netlist(run)
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    if not LOGIC.is_file():
        raise SystemExit(f"{LOGIC} is missing; run make rtl")

    ramp = Ramp(args.steps)
    cpu = simulate_all({run / "ramp": ramp_deck(header, netlist, ramp),
                        run / "levels": code_sweep_deck(header, netlist, ["v(far)"])})
    figure("cpu_minutes", sum(cpu.values()) / 60)
    figure("cpu_ramp_minutes", cpu[run / "ramp"] / 60)
    gmin, iterations = sweep_effort(run / "levels")
    figure("gmin_points", gmin)
    figure("dc_iterations", iterations)

    (levels,) = read_code_sweep(run / "levels", 1)
    judged = judge_ramp(run / "ramp", ramp, levels, dvdd)
    errors, samples = judged.errors, judged.samples
    expected_keys = set(range(1, args.steps + 1)) | {("start", 0)}
    if ramp.retrace:
        expected_keys |= {("second", code) for code in range(1, SECOND_RAMP_STEPS + 1)} | {("start", 1)}
    if set(errors) != expected_keys:
        raise SystemExit(f"judged {len(errors)} steps, expected {len(expected_keys)}")

    worst, error = worst_step(errors)
    figure("settle_error_lsb", abs(error))
    worst_code = worst if not isinstance(worst, tuple) else 0 if worst[0] == "start" else worst[1]
    figure("settle_worst_code", float(worst_code))
    figure("settle_judged_steps", float(len(errors)))

    steps = np.array([samples[code][0] - samples[code][1] for code in range(1, args.steps + 1)])
    levels_of_ramp = np.concatenate(([0.0], np.cumsum(steps)))
    figure("step_error_lsb", float(np.max(np.abs(step_errors(levels_of_ramp)))))
    figure("start_mv", 1e3 * levels[0])
    figure("span_mv", 1e3 * (levels[-1] - levels[0]))

    if ramp.retrace:
        if judged.retrace_settle is None:
            raise SystemExit("no retrace in the ramp")
        figure("retrace_settle_ns", 1e9 * judged.retrace_settle)
        figure("retrace_margin_ns", 1e9 * (HOLD_CLOCKS * PERIOD - judged.retrace_settle))

    analog = 1e3 * vdd * judged.charge / judged.span
    figure("analog_power_mw", analog)

    # the power row holds at 1.8 V and 27 C, where the kit's typical Liberty applies
    if ramp.retrace and os.environ.get("SIGNOFF_CORNER") == "tt":
        fall, rise, stop = ramp.timeline()
        timing = {"first_edge_ns": FIRST_EDGE * 1e9, "reset_ns": RESET_RELEASE * 1e9,
                  "fall_ns": fall * 1e9, "rise_ns": rise * 1e9, "stop_ns": stop * 1e9}
        logic = logic_power_mw(run, timing)
        figure("logic_power_mw", logic)
        figure("power_mw", analog + logic)


if __name__ == "__main__":
    main()
