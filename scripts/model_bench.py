#!/usr/bin/env python3
"""Real-number model against the transistors at one corner.

The blocks are simulated through signoff's header and cells to give every parameter of the model,
then the transistor load step and loop and the model's load step and loop run, and the figures
of both are printed side by side.
"""
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, phase_margin, read_columns, undershoot  # noqa: E402

# loads of the closed-loop table, as the operating deck sweeps them
TABLE_LOADS = (10e-6, 32e-6, 100e-6, 320e-6, 1e-3, 2e-3, 3.2e-3, 5e-3, 7.5e-3, 9e-3, 10e-3, 11e-3, 12.5e-3, 15e-3)
SMALL_SIGNAL_LOADS = (100e-6, 1e-3, 10e-3)
STEP_WINDOWS = {"before": (25e-6, 29.9e-6), "step": (30e-6, 80e-6), "settled": (75e-6, 79.9e-6)}
MODEL_STEP_NS = 5.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# Reading decks' output

def figures(text):
    """Every `name = number` line of a log; a value that is not a number fails."""
    values = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise MeasureError(f"unreadable figure: {line.strip()}")
        if math.isnan(value) or math.isinf(value):
            raise MeasureError(f"figure not finite: {line.strip()}")
        values[found.group(1)] = value
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no figure {missing[0]}")
    return [values[name] for name in names]


def rows(text, tag, columns):
    """Rows `tag v1 v2 ...` of a log, each with exactly `columns` numbers after the tag."""
    table = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 1:
            raise MeasureError(f"{tag} row with {len(fields) - 1} values, expected {columns}: {line.strip()}")
        try:
            table.append([float(field) for field in fields[1:]])
        except ValueError:
            raise MeasureError(f"unreadable {tag} row: {line.strip()}")
    return table


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(found.group(1)) * scale.get(found.group(2) or "", 1.0)


# The core with its inner nets as ports

CORE_PORTS = ("out", "mir", "fb")


def probed_core(cells):
    """A copy of the ldo_core subcircuit, named ldo_core_probed, with out, mir and fb as ports."""
    found = re.search(r"^\.subckt\s+ldo_core\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends\b[^\n]*$",
                      cells, re.M | re.S | re.I)
    if not found:
        raise MeasureError("cells: no ldo_core subcircuit")
    ports = found.group(1).replace("\n+", " ").split()
    body = found.group(2)
    for net in CORE_PORTS:
        if net in ports:
            raise MeasureError(f"cells: ldo_core already has a port {net}")
        if not re.search(rf"^\S+(\s+\S+)*?\s+{net}(\s|$)", body, re.M):
            raise MeasureError(f"cells: ldo_core has no net named {net}")
    header = ".subckt ldo_core_probed " + " ".join(ports + list(CORE_PORTS))
    return f"{header}\n{body}.ends ldo_core_probed\n"


def cfb_lines(cells):
    """The cap_cmim instances of ldo_core between mir and vout, moved onto cfb_top and cfb_bottom."""
    found = re.search(r"^\.subckt\s+ldo_core\s.*?^\.ends", cells, re.M | re.S | re.I)
    if not found:
        raise MeasureError("cells: no ldo_core subcircuit")
    lines = []
    for line in found.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3] == "cap_cmim" and fields[1] == "mir" and fields[2] == "vout":
            lines.append(" ".join([fields[0] + "_copy", "cfb_top", "cfb_bottom"] + fields[3:]))
    if not lines:
        raise MeasureError("cells: ldo_core has no cap_cmim from mir to vout")
    return "\n".join(lines)


# Parameters from the block decks

def operating_parameters(log):
    """Closed-loop table and soft-mode figures from the operating deck."""
    table = rows(log, "row", 7)
    if len(table) != len(TABLE_LOADS):
        raise MeasureError(f"operating: {len(table)} rows, expected {len(TABLE_LOADS)}")
    for row, load in zip(table, TABLE_LOADS):
        if abs(row[0] - load) > 1e-3 * load:
            raise MeasureError(f"operating: a row at {row[0]} A where {load} A was expected")
    values = figures(log)
    cap, amp_max, flag_at_cap, threshold = need(values, "soft_cap", "amp_out_max", "flag_at_cap", "flag_threshold")
    for row in table:
        if row[1] <= 0:
            raise MeasureError(f"operating: no pass current at {row[0]} A of load")
    return {"table": table, "soft_cap": cap, "amp_out_max": amp_max, "flag_at_cap": flag_at_cap,
            "flag_threshold": threshold}


def small_signal_parameters(log):
    """Gain, fb pole and the driving-point resistance and pole of out, mir and gate at each load,
    and the tail current."""
    tail, high, low = need(figures(log), "tail_current", "out_current_high", "out_current_low")
    if not (high * low < 0):
        raise MeasureError(f"small signal: out's current {high:.4g} A and {low:.4g} A do not straddle zero")
    tail = abs(tail)
    points = rows(log, "point", 10)
    if len(points) != len(SMALL_SIGNAL_LOADS):
        raise MeasureError(f"small signal: {len(points)} points, expected {len(SMALL_SIGNAL_LOADS)}")
    result = []
    for point, load in zip(points, SMALL_SIGNAL_LOADS):
        if abs(point[0] - load) > 1e-3 * load:
            raise MeasureError(f"small signal: a point at {point[0]} A where {load} A was expected")
    for load, current, gain, fb_pole, r_out, f_out, r_mir, f_mir, r_gate, f_gate in points:
        if min(gain, fb_pole, r_out, f_out, r_mir, f_mir, r_gate, f_gate) <= 0:
            raise MeasureError(f"small signal: a non-positive figure at {load} A")
        result.append({"load": load, "current": current, "gain": gain, "fb_pole": fb_pole,
                       "gm_pair": gain / r_out, "c_out": 1 / (2 * math.pi * f_out * r_out),
                       "gm_mirror": 1 / r_mir, "c_mirror_total": 1 / (2 * math.pi * f_mir * r_mir),
                       "gate_pole": f_gate})
    return result, tail


def pass_parameters(sweep, vset, vin):
    """Output conductance near vset and the saturation voltage, from the pass current against its
    output with the gate held: lambda from the first 20 mV, and the saturation voltage as twice the
    headroom (vin - vout) where the current has fallen to three quarters of its saturated value, as
    the square law has it."""
    vout = [r[0] for r in sweep]
    current = [r[1] for r in sweep]
    if vout[0] > vset + 1e-6 or current[0] <= 0:
        raise MeasureError("pass sweep: does not start at vset with current")
    near = next((k for k, v in enumerate(vout) if v >= vset + 0.02 - 1e-9), None)
    if near is None:
        raise MeasureError("pass sweep: shorter than 20 mV")
    slope = (current[0] - current[near]) / (vout[near] - vout[0])
    lam = slope / current[0]
    # the share of the saturated current, with the output conductance taken out
    share = [i / (current[0] * (1 - lam * (v - vset))) for v, i in zip(vout, current)]
    knee = None
    for k in range(1, len(vout)):
        if share[k - 1] >= 0.75 > share[k]:
            part = (share[k - 1] - 0.75) / (share[k - 1] - share[k])
            knee = vout[k - 1] + part * (vout[k] - vout[k - 1])
            break
    if knee is None:
        raise MeasureError("pass sweep: the current never falls to three quarters")
    return lam, 2 * (vin - knee)


def log_interpolate(points, x):
    """y at x from (x, y) points, straight in log x and log y, and along the end slopes outside."""
    points = sorted(points)
    if len(points) < 2 or points[0][0] <= 0 or any(y <= 0 for _, y in points):
        raise MeasureError("log interpolation needs two or more positive points")
    k = 1
    while k < len(points) - 1 and x > points[k][0]:
        k += 1
    (x0, y0), (x1, y1) = points[k - 1], points[k]
    share = math.log(x / x0) / math.log(x1 / x0)
    return y0 * math.exp(share * math.log(y1 / y0))


def dynamic_drop(time, volts):
    """Drop of the output below its settled 10 mA level during the step."""
    return undershoot(time, volts, STEP_WINDOWS["settled"], *STEP_WINDOWS["step"])


def step_figures(time, volts):
    return (undershoot(time, volts, STEP_WINDOWS["before"], *STEP_WINDOWS["step"]), dynamic_drop(time, volts))


def error_pct(model, transistors):
    """Model error as a share of the transistor figure."""
    if transistors == 0:
        raise MeasureError("transistor figure is zero")
    return abs(model - transistors) / abs(transistors) * 100


def drop_error_pct(model_drop, transistor_drop, transistor_undershoot):
    """Difference of the dynamic drops as a share of the transistor undershoot, since either drop
    can be near zero where the output settles without a dip."""
    if transistor_undershoot <= 0:
        raise MeasureError("transistor undershoot is not positive")
    return abs(model_drop - transistor_drop) / transistor_undershoot * 100


# Running

class Bench:
    def __init__(self, folder, root, header, cells):
        self.folder, self.root, self.header = folder, root, header
        with open(cells) as handle:
            text = handle.read()
        self.cells_path = os.path.join(folder, "model_cells.spice")
        with open(self.cells_path, "w") as handle:
            handle.write(text + "\n" + probed_core(text))
        self.cfb = cfb_lines(text)
        self.stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                                     "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

    def deck(self, name, template, substitutions):
        with open(template) as handle:
            text = handle.read()
        base = {"@HEADER@": self.header, "@CELLS@": self.cells_path, "@ROOT@": self.root}
        base.update(substitutions)
        for key, value in base.items():
            text = text.replace(key, value)
        if re.search(r"@[A-Z_0-9]+@", text):
            raise MeasureError(f"{name}: unfilled {re.search(r'@[A-Z_0-9]+@', text).group(0)}")
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        return self.ngspice(name, path)

    def ngspice(self, name, path):
        log = os.path.join(self.folder, f"{name}.log")
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", path], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
        with open(log) as handle:
            text = handle.read()
        if status != 0 or re.search(r"^\s*Error|fatal|aborted|Transient op started", text, re.M | re.I):
            raise MeasureError(f"{name}: ngspice failed, see {log}")
        return text

    def committed_deck(self, name, path, edits):
        """A committed bench deck with its relative includes made absolute and its own copies of
        the cells dropped, headed by signoff's header and cells."""
        with open(path) as handle:
            text = handle.read()
        lines = text.splitlines()
        body = []
        for line in lines[1:]:
            found = re.match(r"^\.include\s+(\S+)", line, re.I)
            if found:
                target = found.group(1)
                if target.startswith("../spice/") and target[len("../spice/"):] in LEAF_FILES:
                    continue
                line = f".include {os.path.normpath(os.path.join(os.path.dirname(path), target))}"
            body.append(line)
        text = "\n".join([lines[0], f".include {self.header}", f".include {self.cells_path}",
                          f".include {self.stdcells}"] + body) + "\n"
        for old, new in edits:
            if old not in text:
                raise MeasureError(f"{name}: the deck no longer holds '{old}'")
            text = text.replace(old, new)
        target = os.path.join(self.folder, f"{name}.sp")
        with open(target, "w") as handle:
            handle.write(text)
        return self.ngspice(name, target)


LEAF_FILES = ("bias.spice", "ldo_core.spice", "pass_device.spice", "error_amp.spice",
              "gate_driver.spice", "feedback_string.spice")


def characterise(bench, vset, vdd):
    operating = operating_parameters(bench.deck("operating", os.path.join(bench.root, "tb/model/operating.sp"), {}))
    gate_10ma = next(row[5] for row in operating["table"] if abs(row[0] - 10e-3) < 1e-6)
    statics_log = bench.deck("statics", os.path.join(bench.root, "tb/model/statics.sp"), {
        "@GATE_10MA@": f"{gate_10ma:.6g}", "@VSET@": f"{vset:.6g}", "@VOUT_TOP@": f"{vdd - 0.01:.6g}"})
    statics = figures(statics_log)
    sweep = read_columns(os.path.join(bench.folder, "pass_sweep.dat"), 2)
    lam, saturation = pass_parameters(sweep, vset, vdd)
    small = small_signal_parameters(bench.deck("small_signal", os.path.join(bench.root, "tb/model/small_signal.sp"), {}))
    blocks = figures(bench.deck("blocks", os.path.join(bench.root, "tb/model/blocks.sp"), {"@CFB_LINES@": bench.cfb}))
    return operating, statics, (lam, saturation), small, blocks


def model_parameters(operating, statics, pass_figures, small_figures, blocks, vset, vdd, esr):
    """The model's parameters, each from the block runs; returns (name, SV literal, note) triples."""
    table = operating["table"]
    string_current, min_load, held = need(statics, "string_current", "min_load", "held_vout")
    discharge = need(statics, "discharge_current")[0] - min_load
    taps = need(statics, *[f"tap_ratio_{k}" for k in range(8)])
    windows = []
    for k in range(3):
        windows += need(statics, f"window_uv_{k}", f"window_ov_{k}")
    cfb, uv_rise, uv_fall, ov_rise, ov_fall, bias_start, bias_vin = need(
        blocks, "cfb", "uv_rise", "uv_fall", "ov_rise", "ov_fall", "bias_start", "bias_vin_min")
    lam, saturation = pass_figures
    small, tail = small_figures
    at_step_end = small[-1]
    points = [(p["current"], p["gate_pole"]) for p in small]
    rows_text = "; ".join(f"{row[1]:.6g} {row[2]:.6g} {row[3]:.6g} {log_interpolate(points, row[1]):.6g}" for row in table)
    quiescent = table[0][6] - table[0][1]
    return [
        ("STEP_NS", f"{MODEL_STEP_NS}", "fixed step"),
        ("VREF", "0.5", "bench reference"),
        ("C_OUT", "1.0e-6", "off-chip capacitor"),
        ("ESR", f"{esr:.6g}", "bench ESR"),
        ("R_STRING", f"{held / string_current:.6g}", "statics: held vout over the core's vout current"),
        ("I_MIN_LOAD", f"{min_load:.6g}", "statics: pass device current with the pass off"),
        ("R_DISCHARGE", f"{held / discharge:.6g}", "statics: held vout over the discharge current"),
        ("TAP_RATIOS", '"' + " ".join(f"{t:.6g}" for t in taps) + '"', "statics: fb over vout, each tap"),
        ("FB_POLE_HZ", f"{at_step_end['fb_pole']:.6g}", "small signal: fb over the held vout, -3 dB, 10 mA"),
        ("I_TAIL", f"{tail:.6g}", "small signal: half the swing of out's short-circuit current, pair steered"),
        ("GM_PAIR", f"{at_step_end['gm_pair']:.6g}", "small signal: gain over out's resistance, 10 mA"),
        ("GM_MIRROR", f"{at_step_end['gm_mirror']:.6g}", "small signal: mir's conductance, 10 mA"),
        ("C_MIRROR", f"{at_step_end['c_mirror_total']:.6g}", "small signal: mir's whole capacitance from its pole, 10 mA"),
        ("C_FB", f"{cfb:.6g}", "blocks: the core's own cap_cmim from mir to vout, AC"),
        ("C_AMP_OUT", f"{at_step_end['c_out']:.6g}", "small signal: out's capacitance, 10 mA"),
        ("AMP_OUT_HEADROOM", f"{vdd - operating['amp_out_max']:.6g}", "operating: vin less out with the driver at its cap"),
        ("OPERATING", '"' + rows_text + '"', "operating: pass current, out, fb - vref; gate pole from small signal"),
        ("V_SETTING_TABLE", f"{vset:.6g}", "operating: the setting of the table"),
        ("PASS_LAMBDA", f"{lam:.6g}", "statics: pass current against vout, gate held at its 10 mA level"),
        ("PASS_VDSAT_10MA", f"{saturation:.6g}", "statics: twice the headroom at three quarters of the current"),
        ("I_SOFT_CAP", f"{operating['soft_cap']:.6g}", "operating: pass current in soft mode into 10 ohm"),
        ("I_LIMIT_FLAG", f"{operating['flag_threshold'] or operating['soft_cap']:.6g}",
         "operating: least soft-mode pass current with ilim_h high"),
        ("BIAS_START_NS", f"{bias_start * 1e9:.6g}", "blocks: en_h to bias_ok_h"),
        ("BIAS_VIN_MIN", f"{bias_vin:.6g}", "blocks: vin where bias_ok_h rises on a slow ramp"),
        ("I_QUIESCENT", f"{quiescent:.6g}", "operating: vin current less pass current at 10 uA"),
        ("WINDOW_RATIOS", '"' + " ".join(f"{w:.6g}" for w in windows) + '"', "statics: uv and ov over vout, each window"),
        ("COMPARATOR_OFFSET", f"{(uv_rise + uv_fall + ov_rise + ov_fall) / 4 - 0.5:.6g}", "blocks: mean trip less vref"),
        ("COMPARATOR_HYSTERESIS", f"{(uv_rise - uv_fall + ov_rise - ov_fall) / 2:.6g}", "blocks: mean rise less fall"),
    ]


# The model in Icarus

def parameter_file(parameters):
    return ",\n".join(f"    .{name}({value})" for name, value, _ in parameters) + "\n"


def run_model(bench, parameters, name, testbench):
    with open(os.path.join(bench.folder, "model_parameters.svh"), "w") as handle:
        handle.write(parameter_file(parameters))
    binary = os.path.join(bench.folder, f"{name}.vvp")
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", bench.folder, "-o", binary,
         os.path.join(bench.root, testbench), os.path.join(bench.root, "model/sarsen_rail_model.sv")],
        cwd=bench.folder, capture_output=True, text=True)
    if compile_log.returncode != 0 or compile_log.stderr.strip():
        raise MeasureError(f"{name}: iverilog: {(compile_log.stderr or compile_log.stdout).strip()}")
    run = subprocess.run(["vvp", "-n", binary], cwd=bench.folder, capture_output=True, text=True)
    with open(os.path.join(bench.folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or "finished" not in run.stdout:
        raise MeasureError(f"{name}: the model run failed, see {name}.log")
    return run.stdout


def loop_points(log):
    """Frequency, real and imaginary parts of the loop gain from the model's `loop` lines."""
    points = rows(log, "loop", 3)
    if len(points) < 4:
        raise MeasureError("model loop: fewer than four frequencies")
    return [p[0] for p in points], [p[1] for p in points], [p[2] for p in points]


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir
        header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not folder or not header or not cells:
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        vset = float(os.environ.get("SIGNOFF_VSET", "1.2"))
        esr = float(os.environ.get("SIGNOFF_ESR", "0"))
        bench = Bench(folder, os.getcwd(), header, cells)

        # parameters from the blocks
        operating, statics, pass_figures, small, blocks = characterise(bench, vset, vdd)
        parameters = model_parameters(operating, statics, pass_figures, small, blocks, vset, vdd, esr)
        for name, value, note in parameters:
            if not value.startswith('"'):
                print(f"param_{name.lower()} = {value}")
        for point in small[0]:
            tag = f"{point['load'] * 1e3:g}ma".replace(".", "p")
            print(f"gain_db_{tag} = {20 * math.log10(point['gain']):.4g}")
            print(f"gm_pair_us_{tag} = {point['gm_pair'] * 1e6:.4g}")
            print(f"gate_pole_mhz_{tag} = {point['gate_pole'] / 1e6:.4g}")
        with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
            for name, value, note in parameters:
                handle.write(f"{name} = {value}    # {note}\n")

        # transistors: the load-step row's own deck, and the loop deck at 10 mA
        bench.committed_deck("transistor_loadstep", os.path.join(bench.root, "tb/loadstep.sp"),
                             [(".param vset=1.2 esr=0", f".param vset={vset} esr={esr}")])
        record = read_columns(os.path.join(folder, "loadstep.dat"), 2)
        transistor_under, transistor_drop = step_figures([r[0] for r in record], [r[1] for r in record])
        bench.committed_deck("transistor_loop", os.path.join(bench.root, "tb/loop.sp"),
                             [("foreach il 10u 32u 100u 320u 1m 3.2m 10m", "foreach il 10m"),
                              (".param vset=1.2 esr=0", f".param vset={vset} esr={esr}")])
        record = read_columns(os.path.join(folder, "loop_10m.dat"), 4)
        transistor_pm, transistor_fc = phase_margin([r[0] for r in record], [r[1] for r in record],
                                                    [r[3] for r in record])

        # the model
        run_model(bench, parameters, "model_loadstep", "tb/model/model_loadstep_tb.sv")
        record = read_columns(os.path.join(folder, "model_loadstep.dat"), 2)
        model_under, model_drop = step_figures([r[0] for r in record], [r[1] for r in record])
        log = run_model(bench, parameters, "model_loop", "tb/model/model_loop_tb.sv")
        model_pm, model_fc = phase_margin(*loop_points(log))

        print(f"transistor_undershoot_mv = {transistor_under * 1e3:.4g}")
        print(f"model_undershoot_mv = {model_under * 1e3:.4g}")
        print(f"undershoot_error_pct = {error_pct(model_under, transistor_under):.4g}")
        print(f"transistor_dynamic_drop_mv = {transistor_drop * 1e3:.4g}")
        print(f"model_dynamic_drop_mv = {model_drop * 1e3:.4g}")
        print(f"dynamic_drop_error_pct = {drop_error_pct(model_drop, transistor_drop, transistor_under):.4g}")
        print(f"transistor_crossover_khz = {transistor_fc / 1e3:.4g}")
        print(f"model_crossover_khz = {model_fc / 1e3:.4g}")
        print(f"crossover_error_pct = {error_pct(model_fc, transistor_fc):.4g}")
        print(f"transistor_pm_deg = {transistor_pm:.4g}")
        print(f"model_pm_deg = {model_pm:.4g}")
    except (MeasureError, OSError, KeyError, ValueError, StopIteration) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
