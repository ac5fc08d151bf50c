"""Model bench: parameters from block simulations at the corner, the model against the transistors.

The blocks are the project's subcircuits biased as in the whole circuit. The
whole circuit's static sweep and its .noise run are the bench's own.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from loud import CODES
from loud.bench_noise import block_noise, read_parts
from loud.decks import (KEEP_NEWTON, ROOT, TRIM_NOMINAL, active_netlist, code_sweep_deck, gmin_points, port_lines,
                        read_code_sweep, simulate_all, sweep_effort, whole_circuit)
from loud.linearity import endpoint_fit, worst
from loud.model import (LOAD_SEGMENTS, NOISE_BAND, Curve, Noise, Parameters, agreement, dac_levels, gain_range_pct,
                        gain_steps_pct, inl, instance_errors, instances, levels, noise_parts, reference_units, spans,
                        total_noise, worst_step, yield_pct)
from loud.noise import integrate_density
from loud.waves import figure, read_columns, read_vectors

PROBES = ["v(far)", "v(xdut.out_dac)"]

SIMULATIONS_AT_ONCE = 4
NOISE_CODE = 128
UNIT_SWEEP = (0.25, 1.0, 0.005)
BUFFER_SWEEP = (0.28, 0.96, 0.005)
NOISE_SWEEP = "dec 20 1k 1g"

# The kit draws a mismatch for each device instance when MC_MM_SWITCH is 1, from the
# generator that .option seed starts; the header that signoff writes for a corner has it at 0.
MISMATCH_SEED = 1
MISMATCH_CELLS = 256
MISMATCH_BUFFERS = 16
MISMATCH_DIVIDERS = 32
# the gain trim's divider: 17 fixed to rbias, the groups of gtrim0..gtrim4, 16 to vss
DIVIDER_PARTS = (17, 1, 2, 4, 8, 16, 16)
BUFFER_MISMATCH_SWEEP = (0.28, 0.96, 0.01)
YIELD_INSTANCES = 1000
YIELD_SEED = 20240
TOP_LEVEL = 0.94

OPERATING_POINT = ("rbias_v", "vref_v", "bias_current_a", "vbp_array_v", "vcp_v")


def preamble(header, netlist):
    return f""".include {header}
.include {netlist}
.include {ROOT}/cells/vtoi.spice
.include {ROOT}/cells/gain_trim.spice
.include {ROOT}/benches/parts/column_load.spice

vsupply vdd 0 {{vdd}}
vreference reference 0 dc 0.6 ac 1
rreference reference vref 100
xvtoi vdd 0 vref rbias vbp_array vcp nbias vdd vdd vdd vdd 0 vtoi"""


def sweep(values):
    return " ".join(f"{value:g}" for value in values)


def blocks_deck(header, netlist):
    return f"""LOUD model blocks: reference loop, unit current and load against the output level, buffer transfer
{preamble(header, netlist)}

* the bank's bias segment through an ammeter, its load segments on the swept level
vbias_meter rbias rbias_bank 0
xresistors rbias_bank rload 0 matched_resistors
vlevel level 0 0.6
vload_meter level rload 0

* a unit on vtoi's lines, its output on the swept level
vunit_meter level unit_out 0
xprobe vdd 0 vbp_array vcp unit_out 0 vdd unit_cell

* buffer in unity gain on the column load, biased from vtoi's nbias
vinput input 0 0.6
xbuffer vdd 0 input out out nbias ramp_buffer
xcolumns out far column_load

{KEEP_NEWTON}
.option klu rshunt=1e12

.control
op
let rbias_v = v(rbias)
let vref_v = v(vref)
let bias_current_a = i(vbias_meter)
let vbp_array_v = v(vbp_array)
let vcp_v = v(vcp)
echo "rbias_v = $&rbias_v"
echo "vref_v = $&vref_v"
echo "bias_current_a = $&bias_current_a"
echo "vbp_array_v = $&vbp_array_v"
echo "vcp_v = $&vcp_v"
dc vlevel {sweep(UNIT_SWEEP)}
wrdata unit.txt -i(vunit_meter) i(vload_meter)
dc vinput {sweep(BUFFER_SWEEP)}
wrdata buffer.txt v(far)
.endc
.end
"""


def mismatch_header(header, folder, seed=MISMATCH_SEED):
    """A copy of the corner's header with the kit's mismatch on and a fixed seed."""
    text = Path(header).read_text()
    text, switched = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text, seeded = re.subn(r"^\.option\s+seed\s*=\s*\S+\s*$", f".option seed={seed}", text, flags=re.M)
    if switched != 1:
        raise ValueError(f"{header}: expected one .param MC_MM_SWITCH line, found {switched}")
    if seeded == 0:
        text += f"\n.option seed={seed}\n"
    elif seeded > 1:
        raise ValueError(f"{header}: {seeded} .option seed lines")
    copy = Path(folder) / "header_mismatch.spice"
    copy.write_text(text)
    return copy


def sample_deck(title, header, netlist, body, analysis, output, meters, keep_newton=False):
    """A fixed-seed mismatch sample of copies of a block on vtoi's lines: one .dc, its meters written to output."""
    newton = f"{KEEP_NEWTON}\n" if keep_newton else "\n"
    return f"""LOUD model block: {title}
{preamble(header, netlist)}
xresistors rbias rload 0 matched_resistors
vload rload 0 0.6

{body}
{newton}.option klu rshunt=1e12

.control
dc {analysis}
wrdata {output} {meters}
.endc
.end
"""


def mismatch_deck(header, netlist, cells=MISMATCH_CELLS):
    lines = [f"vmeter{k} level out{k} 0\nxcell{k} vdd 0 vbp_array vcp out{k} 0 vdd unit_cell" for k in range(cells)]
    body = "* every cell on, its output at mid-level through its own ammeter\nvlevel level 0 0.6\n" + "\n".join(lines)
    return sample_deck(f"a fixed-seed mismatch sample of {cells} unit cells on vtoi's lines", header, netlist, body,
                       "vlevel 0.6 0.6 0.1", "cells.txt", " ".join(f"i(vmeter{k})" for k in range(cells)))


def buffer_mismatch_deck(header, netlist, count=MISMATCH_BUFFERS):
    lines = [f"xbuffer{k} vdd 0 input out{k} out{k} nbias ramp_buffer\nxcolumns{k} out{k} far{k} column_load"
             for k in range(count)]
    body = ("* every buffer biased from vtoi's nbias, their inputs on one swept source\nvinput input 0 0.6\n"
            + "\n".join(lines))
    return sample_deck(f"transfer of {count} buffers of a fixed-seed mismatch sample, in unity gain on the column load",
                       header, netlist, body, f"vinput {sweep(BUFFER_MISMATCH_SWEEP)}", "buffers.txt",
                       " ".join(f"v(far{k})" for k in range(count)), keep_newton=True)


def divider_mismatch_deck(header, netlist, count=MISMATCH_DIVIDERS):
    lines = [f"vsupply{k} vdd vdd{k} 0\nvmeter{k} level out{k} 0\n"
             f"xgain{k} vdd{k} 0 vbp_array out{k} gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 gain_trim" for k in range(count)]
    pins = [f"bgtrim{bit} gtrim{bit} 0 v = v(step) > {bit + 0.5} && v(step) < {bit + 1.5} ? v(vdd) : 0"
            for bit in range(5)]
    body = ("* each divider's supply and its output at mid-level through their own ammeters\nvlevel level 0 0.6\n"
            + "\n".join(lines) + "\n\n* step 0 leaves every gtrim pin low, step b + 1 sets gtrim b alone\nvstep step 0 0\n"
            + "\n".join(pins))
    meters = " ".join([f"i(vmeter{k})" for k in range(count)] + [f"i(vsupply{k})" for k in range(count)])
    return sample_deck(f"a fixed-seed mismatch sample of {count} gain trim dividers on vtoi's gate line", header, netlist,
                       body, "vstep 0 5 1", "dividers.txt", meters)


def code_pins(code):
    return f"{TRIM_NOMINAL}\n\n* output register at code {code}\n.param code = {code}\n.include {ROOT}/benches/parts/code_register.spice"


def sensed_array_noise(level, code, source, output):
    """The array at a code with out_dac held at level, and .noise of its current referred to source."""
    return f"""* out_dac held at its level, the array's current sensed at 1 V/A
vlevel level 0 {level:.6g}
vmeter level out_dac 0
hsense sense 0 vmeter 1
xarray vdd 0 vbp_array vcp out_dac 0
{port_lines()}
+ unit_array

{code_pins(code)}

* sparse, because klu breaks .noise
.option sparse rshunt=1e12

.control
noise v(sense) {source} {NOISE_SWEEP}
setplot noise1
wrdata {output} onoise_spectrum
.endc
.end
"""


def dac_noise_deck(header, netlist, level, code=NOISE_CODE):
    return f"""LOUD model block: output current noise of the array at code {code} on vtoi's lines
{preamble(header, netlist)}
xresistors rbias level 0 matched_resistors

{sensed_array_noise(level, code, "vreference", "noise_dac.txt")}"""


def units_noise_deck(header, netlist, level, gate, cascode, code=NOISE_CODE):
    return f"""LOUD model block: output current noise of the array's own units at code {code}, its lines held without noise
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
* vtoi's levels of vbp_array and vcp
vgate vbp_array 0 dc {gate:.6g} ac 1
vcascode vcp 0 {cascode:.6g}

{sensed_array_noise(level, code, "vgate", "noise_units.txt")}"""


def output_noise_deck(header, netlist, current):
    return f"""LOUD model block: noise of the load, the buffer and its bias at the far end, and the gain from out_dac
{preamble(header, netlist)}
xresistors rbias out_dac 0 matched_resistors

* the array's current as a noiseless source
idac 0 out_dac dc {current:.6g} ac 1
xbuffer vdd 0 out_dac out out nbias ramp_buffer
xcolumns out far column_load

* sparse, because klu breaks .noise
.option sparse rshunt=1e12

.control
noise v(far) idac {NOISE_SWEEP} 1
setplot noise2
set wr_vecnames
set wr_singlescale
wrdata noise_parts.txt all
unset wr_vecnames
unset wr_singlescale
ac {NOISE_SWEEP}
wrdata transimpedance.txt mag(v(far))
.endc
.end
"""


def whole_noise_deck(header, netlist, code=NOISE_CODE):
    return f"""LOUD whole circuit at code {code}, far end, a .noise estimate of the clocked circuit held at one code
{whole_circuit(header, netlist, pins=code_pins(code))}

* sparse, because klu breaks .noise
.option sparse rshunt=1e12

.control
alter @vreference[acmag] = 1
noise v(far) vreference {NOISE_SWEEP}
setplot noise1
wrdata noise_whole.txt onoise_spectrum
.endc
.end
"""


def read_log_values(path, names):
    """Values that a deck echoed as 'name = number', each exactly once."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is {found[0]}")
    return values


def read_currents(path, count):
    """The cells' currents of the one-point sweep, made positive; all must flow out of the cells."""
    table = read_columns(path, 2 * count)
    if table.shape[0] != 1:
        raise ValueError(f"{path}: {table.shape[0]} rows, expected one")
    currents = -table[0, 1::2]
    if np.any(currents <= 0):
        raise ValueError(f"{path}: a cell sources no current")
    return currents


def sigma_of(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2:
        raise ValueError("need two or more cells")
    return float(np.std(currents, ddof=1) / np.mean(currents))


def read_divider_shares(path, count=MISMATCH_DIVIDERS):
    """Share of each divider part in its two sources' current, one row for each divider of the sample."""
    table = read_columns(path, 4 * count)
    steps = len(DIVIDER_PARTS) - 1
    if table.shape[0] != steps:
        raise ValueError(f"{path}: {table.shape[0]} steps, expected {steps}")
    into_rbias = -table[:, 1:2 * count:2]
    supply = table[:, 2 * count + 1::2]
    if np.any(into_rbias <= 0) or np.any(supply <= 0):
        raise ValueError(f"{path}: a divider sinks current from rbias or its supply")
    fixed = into_rbias[0]
    groups = into_rbias[1:] - fixed
    total = supply[0]
    parts = np.vstack([fixed, groups, total - fixed - groups.sum(axis=0)]).T / total[:, None]
    if np.any(parts <= 0):
        raise ValueError(f"{path}: a divider part carries no current")
    return parts


def sigma_of_divider(shares, devices=DIVIDER_PARTS):
    """sigma of one divider device's share, pooled over the parts of every divider.

    A part of n devices strays from its mean share by sigma^2 (1/n - 1/64) in variance, so the
    sum over parts of n times that variance is sigma^2 (parts - 1).
    """
    shares = np.asarray(shares, dtype=float)
    if shares.ndim != 2 or shares.shape[1] != len(devices) or shares.shape[0] < 2:
        raise ValueError(f"need the shares of {len(devices)} parts of two or more dividers")
    spread = shares / shares.mean(axis=0) - 1
    pooled = np.sum(np.asarray(devices) * np.sum(spread ** 2, axis=0))
    return float(np.sqrt(pooled / ((shares.shape[0] - 1) * (len(devices) - 1))))


def parameters_from(operating_point, unit_sweep, buffer_sweep, sigma_unit):
    """Model parameters from the block results.

    unit_sweep is (level, unit current, load current) and buffer_sweep is
    (input level, far-end level).
    """
    level, unit_current, load_current = (np.asarray(column, dtype=float) for column in unit_sweep)
    if np.any(unit_current <= 0) or np.any(load_current <= 0):
        raise ValueError("the unit or the load carries no current at a swept level")
    bias_current = operating_point["bias_current_a"]
    if bias_current <= 0:
        raise ValueError("the reference segment carries no current")
    rbias = operating_point["rbias_v"]
    bias_resistance = rbias / bias_current
    reference_current = bias_current / reference_units()
    buffer_input, buffer_output = (np.asarray(column, dtype=float) for column in buffer_sweep)
    return Parameters(
        vref=operating_point["vref_v"],
        loop_offset=rbias - operating_point["vref_v"],
        ratio=Curve(level, LOAD_SEGMENTS * level / load_current / bias_resistance),
        unit=Curve(level, unit_current / reference_current),
        buffer=Curve(buffer_input, buffer_output - buffer_input),
        sigma_unit=sigma_unit,
    )


def read_buffer_samples(path, count=MISMATCH_BUFFERS):
    """Output less input of each buffer of the mismatch sample, as curves against the input level."""
    level, outputs = read_vectors(path, count)
    return [Curve(level, output - level) for output in outputs]


def read_blocks(folder):
    operating_point = read_log_values(folder / "run.log", OPERATING_POINT)
    level, (unit_current, load_current) = read_vectors(folder / "unit.txt", 2)
    buffer_input, (buffer_output,) = read_vectors(folder / "buffer.txt", 1)
    return operating_point, (level, unit_current, load_current), (buffer_input, buffer_output)


def read_spectrum(path, count=1):
    frequency, vectors = read_vectors(path, count)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and rising")
    return frequency, vectors


def read_noise(dac_folder, units_folder, output_folder):
    """Noise of the parts: the units' own current, vtoi's share of the array's current, and the output stage."""
    frequency, (dac,) = read_spectrum(dac_folder / "noise_dac.txt")
    units_frequency, (units,) = read_spectrum(units_folder / "noise_units.txt")
    gain_frequency, (transimpedance,) = read_spectrum(output_folder / "transimpedance.txt")
    for other in (units_frequency, gain_frequency):
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-6):
            raise ValueError("the noise blocks do not share one frequency grid")
    # vtoi and its reference segment move every unit together; the rest is the units' own
    vtoi = np.sqrt(np.maximum(dac ** 2 - units ** 2, 0.0))
    output = block_noise(read_parts(output_folder / "noise_parts.txt"))
    return Noise(frequency, transimpedance, {"units": units, "vtoi": vtoi}, output)


def output_resistance(level, current, at):
    """-dV/dI of a current against the output level, at one level."""
    slope = np.gradient(np.asarray(current, dtype=float), np.asarray(level, dtype=float))
    return float(-1.0 / np.interp(at, level, slope))


def main():
    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER')}, no mismatch in the sweep; the unit's sigma from "
          f"{MISMATCH_CELLS} cells, the divider's from {MISMATCH_DIVIDERS} gain trims and {MISMATCH_BUFFERS} buffer curves "
          f"at seed {MISMATCH_SEED}", file=sys.stderr)
    try:
        netlist = active_netlist(run)

        # block simulations beside the whole circuit's sweep and .noise at code 128
        mismatched = mismatch_header(header, run)
        blocks = {
            run / "blocks": blocks_deck(header, netlist),
            run / "mismatch": mismatch_deck(mismatched, netlist),
            run / "buffer_mismatch": buffer_mismatch_deck(mismatched, netlist),
            run / "divider_mismatch": divider_mismatch_deck(mismatched, netlist),
        }
        sweep = {run / "levels": code_sweep_deck(header, netlist, PROBES)}
        cpu = simulate_all({**blocks, **sweep, run / "noise_whole": whole_noise_deck(header, netlist)},
                           at_once=SIMULATIONS_AT_ONCE)

        operating_point, unit_sweep, buffer_sweep = read_blocks(run / "blocks")
        currents = read_currents(run / "mismatch" / "cells.txt", MISMATCH_CELLS)
        parameters = parameters_from(operating_point, unit_sweep, buffer_sweep, sigma_of(currents))
        parameters.buffer_samples = read_buffer_samples(run / "buffer_mismatch" / "buffers.txt")
        parameters.sigma_divider = sigma_of_divider(read_divider_shares(run / "divider_mismatch" / "dividers.txt"))
        level = float(dac_levels(parameters)[NOISE_CODE])
        load = float(np.interp(level, unit_sweep[0], unit_sweep[0] / unit_sweep[2]))
        noise_blocks = {
            run / "noise_dac": dac_noise_deck(header, netlist, level),
            run / "noise_units": units_noise_deck(header, netlist, level, operating_point["vbp_array_v"],
                                                  operating_point["vcp_v"]),
            run / "noise_output": output_noise_deck(header, netlist, level / load),
        }
        cpu.update(simulate_all(noise_blocks, at_once=len(noise_blocks)))
        noise = read_noise(run / "noise_dac", run / "noise_units", run / "noise_output")
        cpu_blocks = sum(cpu[folder] for folder in [*blocks, *noise_blocks])
        cpu_sweep = sum(cpu[folder] for folder in sweep)
        cpu_noise = cpu[run / "noise_whole"]

        far, _ = read_code_sweep(run / "levels", len(PROBES))
        gmin, iterations = sweep_effort(run / "levels")
        blocks_gmin = sum(gmin_points((folder / "run.log").read_text(errors="replace")) for folder in blocks)
        frequency, (whole,) = read_spectrum(run / "noise_whole" / "noise_whole.txt")
        whole_noise = integrate_density(frequency, whole, *NOISE_BAND)

        # model against the transistors
        model_far = levels(parameters)
        model_inl = inl(model_far)
        transistor_inl = endpoint_fit(far)[1]
        difference, code = agreement(model_inl, transistor_inl)
        instance_inl = instances(parameters, YIELD_INSTANCES, YIELD_SEED)

        # the gain trim's range and steps, nominal and over the same instances
        gain_spans = spans(parameters)
        errors, buffers = instance_errors(parameters, YIELD_INSTANCES, YIELD_SEED)
        instance_spans = spans(parameters, errors=errors, buffers=buffers)
        parts = noise_parts(noise)
        model_noise = total_noise(noise)
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None

    np.savetxt(run / "model_inl.txt", np.column_stack([np.arange(CODES), transistor_inl, model_inl]),
               header="code transistor_inl_lsb model_inl_lsb")
    worst_inl = np.array([worst(row) for row in instance_inl])
    np.savetxt(run / "yield_inl.txt", np.column_stack([np.arange(YIELD_INSTANCES), worst_inl]),
               fmt=["%d", "%.6f"], header=f"instance worst_inl_lsb, sigma(Iu)/Iu {parameters.sigma_unit:.5f}, "
                      f"{MISMATCH_BUFFERS} buffer samples in turn, seed {YIELD_SEED}")

    print("model: noise is a .noise estimate of the circuit held at code 128, without clocking", file=sys.stderr)
    figure("inl_agreement_lsb", abs(difference))
    figure("agreement_code", code)
    figure("yield_pct", yield_pct(instance_inl))
    figure("model_inl_lsb", abs(worst(model_inl)))
    figure("transistor_inl_lsb", abs(worst(transistor_inl)))
    figure("yield_worst_inl_lsb", float(np.max(np.abs(worst_inl))))
    figure("gain_range_pct", float(gain_range_pct(gain_spans)))
    figure("gain_step_worst_pct", worst_step(gain_steps_pct(gain_spans)))
    figure("gain_range_instances_pct", float(np.min(gain_range_pct(instance_spans))))
    figure("gain_step_worst_instances_pct", worst_step(gain_steps_pct(instance_spans)))
    figure("noise_mv", 1e3 * model_noise)
    for part in sorted(parts):
        figure(f"noise_{part}_mv", 1e3 * parts[part])
    figure("noise_whole_mv", 1e3 * whole_noise)
    figure("start_mv", 1e3 * model_far[0])
    figure("start_transistor_mv", 1e3 * far[0])
    figure("span_mv", 1e3 * (model_far[-1] - model_far[0]))
    figure("span_transistor_mv", 1e3 * (far[-1] - far[0]))
    figure("loop_offset_mv", 1e3 * parameters.loop_offset)
    figure("segment_ratio", float(parameters.ratio(level)))
    figure("unit_current_ua", 1e6 * operating_point["bias_current_a"] / reference_units())
    figure("unit_rout_gohm", 1e-9 * output_resistance(unit_sweep[0], unit_sweep[1], TOP_LEVEL))
    figure("sigma_unit_pct", 100 * parameters.sigma_unit)
    figure("sigma_divider_pct", 100 * parameters.sigma_divider)
    figure("buffer_offset_mv", 1e3 * float(parameters.buffer(level)))
    dac = dac_levels(parameters)
    offsets = parameters.buffer(dac)
    figure("buffer_offset_change_mv", 1e3 * float(offsets.max() - offsets.min()))
    changes = [np.ptp(sample(dac)) for sample in parameters.buffer_samples]
    figure("buffer_sample_offset_change_mv", 1e3 * max(changes))
    figure("gmin_points", gmin)
    figure("dc_iterations", iterations)
    figure("blocks_gmin_points", blocks_gmin)
    figure("cpu_blocks_minutes", cpu_blocks / 60)
    figure("cpu_sweep_minutes", cpu_sweep / 60)
    figure("cpu_noise_minutes", cpu_noise / 60)
    figure("cpu_minutes", sum(cpu.values()) / 60)


if __name__ == "__main__":
    main()
