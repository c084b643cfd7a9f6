import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sesfla_model as model  # noqa: E402

SLICES = model.SLICES
VREFN = 0.75
VREFP = 1.55

# OFFSET SEARCH
# The range is four LSB either side, so that a column with weak preamplifiers still gets
# a yield rather than no value. Twelve steps keep the resolution at 0.05 mV.
SEARCH_MV = 100.0
SEARCH_STEPS = 12

# Between decisions nothing in the column moves, and a step of a tenth of the period moved
# no trip point by more than one bisection step against a fortieth.
SEARCH_STEP_SHARE = 0.1

# REGENERATION
OVERDRIVE_MV = 25.0
REGENERATION_STEP_PS = 20

# Low-power mode is timed on the fast-mode clock too. Its latch decides in about 1 ns at
# this overdrive, inside the 2 ns half period, and its own clock's long reset phases
# would only cost time steps.
REGENERATION_PERIOD_NS = 4.0

# The latch's differential output is timed between these two levels.
REGENERATION_FROM_V = 0.05
REGENERATION_TO_V = 0.5

# The encoder's flip-flops need this much of the next period before their clock edge.
REGISTER_SETUP_PS = 150.0

# PREAMPLIFIER LAG
# Full-scale ramps up and down at each slope, with the clock running. A sine near Nyquist
# crosses the end slices at about 0.1 V/ns, so no slower ramp is needed. The lag is taken
# in fast mode only, where the sine rows are.
LAG_SLOPES_V_PER_NS = (0.1, 0.2, 0.3)
LAG_OVERRANGE_V = 0.025
LAG_HOLD_NS = 1.0
LAG_STEP_PS = 50

# NOISE AND BANDWIDTH
NOISE_SLICE = 16


class BenchError(Exception):
    """A simulation failed, or its output could not be read."""


# COLUMN
def column(levels):
    """31 slices on their ladder, with the bias generator, the clock driver and the column wires.

    Each slice has a source of its own, vin{k}_level, which reaches vin{k} through 50 ohm.
    Its dc value serves the operating points and its PWL the transients, and the decks alter
    both, and the clock, between analyses.
    """
    lines = [
        "* SUPPLIES AND REFERENCES",
        "vdda vdda 0 {vdd}",
        "vssa vssa 0 0",
        f"vrefp vrefp 0 {VREFP}",
        f"vrefn vrefn 0 {VREFN}",
        "iref vdda iref 20u",
        "vlowpower lowpower 0 {lowpower * vdd}",
        "",
        "* CLOCK",
        "vclock clock_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})",
        "rclock clock_source clk 50",
        "",
        "* INPUTS",
    ]
    lines += [f"vin{k}_level in_source{k} 0 dc {levels[k - 1]:.6f}" + (" ac 1" if k == NOISE_SLICE else "")
              + f" pwl(0 {levels[k - 1]:.6f} 1 {levels[k - 1]:.6f})" for k in range(1, SLICES + 1)]
    lines += [
        "",
        "* BIAS, CLOCK DRIVER AND LADDER ENDS",
        "xbias iref lowpower vbp0 vbl0 vdda vssa sesfla_bias",
        "xclock clk ck0 vdda vssa sesfla_clkdrv",
        "rtap0 vrefn tap0 0.5",
        "xtop_a tap31 vrefp vssa sky130_fd_pr__res_high_po_5p73 l=2.2",
        "xtop_b tap31 vrefp vssa sky130_fd_pr__res_high_po_5p73 l=2.2",
        "",
        "* SLICES",
    ]
    for k in range(1, SLICES + 1):
        lines += [
            f"rin{k} in_source{k} vin{k} 50",
            f"cvin{k} vin{k} vssa 2f",
            f"rck{k} ck{k - 1} ck{k} 2.5",
            f"rvbp{k} vbp{k - 1} vbp{k} 5",
            f"rvbl{k} vbl{k - 1} vbl{k} 5",
            f"cck{k} ck{k} vssa 3f",
            f"cvbp{k} vbp{k} vssa 3f",
            f"cvbl{k} vbl{k} vssa 3f",
            f"ctap{k} tap{k} vssa 3f",
            f"xslice{k} vin{k} tap{k} tap{k - 1} ck{k} vbp{k} vbl{k} lowpower q{k} vrefn vdda vssa sesfla_slice",
            f"xload{k}_n load{k} q{k} vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"xload{k}_p load{k} q{k} vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86",
            f"cq{k} q{k} vssa 10f",
        ]
    return lines


NOMINAL_TAPS = [VREFN + 0.025 * k for k in range(1, SLICES + 1)]


def deck(title, settings, body, control, solver="klu"):
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}", ""]
    if solver == "klu":
        lines += [".option klu", ""]
    lines += [f".param vdd={settings['vdd']}", f".param lowpower={settings['lowpower']}",
              f".param period={settings['period_ns']}n", f".csparam period={settings['period_ns']}n",
              f".csparam vdd_level={settings['vdd']}", ""]
    lines += body + ["", ".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def run(settings, name, text):
    folder = settings["folder"]
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    printed = log.read_text()
    if done.returncode != 0 or "\nError" in printed or "simulation(s) aborted" in printed:
        raise BenchError(f"ngspice failed on {name}.sp; see {log}")
    return printed


def printed_values(text, prefix):
    """name = value lines whose name starts with prefix, in the order printed."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith(prefix):
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise BenchError(f"{words[0]} is not a number: {words[2]}") from None
    return values


def per_slice(values, prefix, what):
    if len(values) != SLICES:
        raise BenchError(f"the column run printed {len(values)} of {SLICES} {what}; see column.log")
    return np.array([values[f"{prefix}{k}"] for k in range(1, SLICES + 1)])


def read_columns(path, count):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != count or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {count} finite columns")
    return data.T


def crossings(times, values, level, rising):
    """Times at which values cross level in one direction, interpolated linearly."""
    before, after = values[:-1] - level, values[1:] - level
    found = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    share = before[found] / (before[found] - after[found])
    return times[found] + share * (times[found + 1] - times[found])


def hold(k, level):
    """Control lines that hold slice k's source at the vector level, in dc and in its PWL."""
    return [f"alter vin{k}_level dc = {level}", f"alter @vin{k}_level[pwl] = [ 0 $&{level} 1 $&{level} ]"]


def set_levels(values):
    """Control lines that hold every slice's source at the vector expression values(k)."""
    lines = []
    for k in range(1, SLICES + 1):
        lines += [f"let level = {values(k)}"] + hold(k, "level")
    return lines


def keep(names):
    """Control lines that carry vectors of the current plot into const and clear the plots."""
    lines = [f'set {name} = "$&{name}"' for name in names]
    lines += ["setplot const", "destroy all"]
    return lines + [f"let {name} = ${name}" for name in names]


# TAPS AND OFFSETS
def search_control():
    """Taps from the operating point, then the 31 trip points bisected together.

    Every step starts from an operating point and reads q after the second decision at its
    level, because a slice remembers its earlier decisions for several cycles
    (doc/notes/comparator-memory.md).
    """
    control = ["let tstop = 2 * period", f"let tmax = period * {SEARCH_STEP_SHARE}", "let half = vdd_level / 2", "op"]
    control += [f"let tap{k} = v(tap{k})" for k in range(1, SLICES + 1)]
    control += keep([f"tap{k}" for k in range(1, SLICES + 1)])
    for k in range(1, SLICES + 1):
        control += [f"let low{k} = -{SEARCH_MV}m", f"let high{k} = {SEARCH_MV}m"]
    control += ["let failures = 0", f"repeat {SEARCH_STEPS}"]
    for k in range(1, SLICES + 1):
        control += [f"  let middle{k} = (low{k} + high{k}) / 2", f"  let level{k} = tap{k} + middle{k}"]
        control += ["  " + line for line in hold(k, f"level{k}")]
    control += ["  tran 10p $&tstop 0 $&tmax", "  let time_end = time[length(time) - 1]", '  set time_end = "$&time_end"']
    for k in range(1, SLICES + 1):
        control += [f"  let q{k}_end = v(q{k})[length(time) - 1]", f'  set q{k}_end = "$&q{k}_end"']
    control += ["  setplot const", "  if $time_end < tstop * 0.999", "    let failures = failures + 1", "  end"]
    for k in range(1, SLICES + 1):
        control += [f"  if $q{k}_end > half", f"    let high{k} = middle{k}", "  else", f"    let low{k} = middle{k}", "  end"]
    control += ["  destroy all", "end", "echo search_failures = $&failures"]
    for k in range(1, SLICES + 1):
        control += [f"let trip{k} = tap{k} + (low{k} + high{k}) / 2", f"let offset{k} = (low{k} + high{k}) / 2 * 1000",
                    f"let bracketed{k} = (low{k} gt -{SEARCH_MV}m) * (high{k} lt {SEARCH_MV}m)",
                    f"echo tap_v{k} = $&tap{k}", f"echo offset_mv{k} = $&offset{k}", f"echo bracketed{k} = $&bracketed{k}"]
    return control


def read_search(printed):
    failures = printed_values(printed, "search_failures").get("search_failures")
    if failures is None or failures != 0:
        raise BenchError("the offset search lost the transient in some steps; see column.log")
    taps = per_slice(printed_values(printed, "tap_v"), "tap_v", "taps")
    offsets_mv = per_slice(printed_values(printed, "offset_mv"), "offset_mv", "offsets")
    bracketed = per_slice(printed_values(printed, "bracketed"), "bracketed", "bracket flags")
    if not np.all(bracketed):
        raise BenchError(f"a trip point lies outside plus or minus {SEARCH_MV:g} mV; see column.log")
    return taps, offsets_mv


# GAIN AND BANDWIDTH
def linear_control():
    """Preamplifier gain and static zero of every slice from operating points 1 mV either side
    of its tap, and the small-signal response of one, with the latches in reset."""
    differences = [f"v(xslice{k}.preamp_p) - v(xslice{k}.preamp_n)" for k in range(1, SLICES + 1)]
    control = []
    for side, shift in (("below", "- 1m"), ("above", "+ 1m")):
        control += set_levels(lambda k: f"tap{k} {shift}")
        control += ["op"] + [f"let {side}{k} = {difference}" for k, difference in enumerate(differences, start=1)]
        control += keep([f"{side}{k}" for k in range(1, SLICES + 1)])
    for k in range(1, SLICES + 1):
        control += [f"let gain{k} = (above{k} - below{k}) / 2m", f"let zero{k} = tap{k} - (above{k} + below{k}) / 2 / gain{k}",
                    f"echo gain{k} = $&gain{k}", f"echo zero_v{k} = $&zero{k}"]
    control += set_levels(lambda k: f"tap{k}")
    control += ["ac dec 20 1e6 1e11", "set wr_singlescale", "set wr_vecnames",
                f"let gain_ac = mag({differences[NOISE_SLICE - 1]})", "wrdata ac_gain.txt gain_ac", "setplot const", "destroy all"]
    return control


def read_linear(printed, folder):
    gain = per_slice(printed_values(printed, "gain"), "gain", "gains")
    zeros = per_slice(printed_values(printed, "zero_v"), "zero_v", "static zeros")
    frequency, magnitude = read_columns(folder / "ac_gain.txt", 2)
    corner = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < corner)[0]
    if not below.size or below[0] == 0:
        raise BenchError("the preamplifier gain does not fall 3 dB between 1 MHz and 100 GHz")
    last = below[0]
    bandwidth = float(np.interp(corner, magnitude[[last, last - 1]], frequency[[last, last - 1]]))
    return gain, zeros, bandwidth


# NOISE
def noise(settings, taps):
    """Input-referred noise of one preamplifier, estimated from .noise with the latches in reset.

    ngspice has no periodic noise analysis and its devices are silent in transient. A noise
    analysis saves nothing once a save list is set, and KLU breaks it, so it runs in a deck
    of its own on the default solver.
    """
    control = [f"noise v(xslice{NOISE_SLICE}.preamp_p, xslice{NOISE_SLICE}.preamp_n) vin{NOISE_SLICE}_level dec 20 1e3 1e11",
               "setplot noise2", "echo output_noise_v = $&onoise_total"]
    printed = run(settings, "noise", deck("Sesfla preamplifier noise", settings, column(taps), control, solver="sparse"))
    value = printed_values(printed, "output_noise_v").get("output_noise_v")
    if value is None or not value > 0:
        raise BenchError("the noise run printed no output noise; see noise.log")
    return value


# REGENERATION
def regeneration_period(settings):
    return min(settings["period_ns"], REGENERATION_PERIOD_NS)


def regeneration_control(settings):
    """Every slice below its trip point for one cycle and above it for two, so that q rises on
    the second edge.

    The level changes just after the falling edge, while the latches are in reset.
    """
    period, vdd, overdrive = regeneration_period(settings), settings["vdd"], 1e-3 * OVERDRIVE_MV
    control = []
    if period != settings["period_ns"]:
        control += [f"alter @vclock[pulse] = [ 0 {vdd} {period / 2}n 100p 100p {period / 2 - 0.1}n {period}n ]"]
    for k in range(1, SLICES + 1):
        control += [f"let below = trip{k} - {overdrive}", f"let above = trip{k} + {overdrive}", f"alter vin{k}_level dc = below",
                    f"alter @vin{k}_level[pwl] = [ 0 $&below {period}n $&below {period + 0.05}n $&above {3 * period}n $&above ]"]
    nodes = " ".join(f"v(xslice{k}.latch_p) v(xslice{k}.latch_n) v(q{k})" for k in range(1, SLICES + 1))
    control += [f"tran 2p {3 * period:.4f}n 0 {REGENERATION_STEP_PS}p", "set wr_singlescale", "set wr_vecnames",
                f"wrdata decisions.txt v(clk) {nodes}", "setplot const", "destroy all"]
    return control


def read_regeneration(settings):
    """Regeneration time constant and decision time of every slice, as medians over the column.

    tau is read from the exponential growth of the latch's differential output, which does
    not depend on how exactly the overdrive is known.
    """
    period = regeneration_period(settings)
    columns = read_columns(settings["folder"] / "decisions.txt", 3 * SLICES + 2)
    times, clock = columns[0], columns[1]
    half = settings["vdd"] / 2
    edges = crossings(times, clock, half, True)
    if len(edges) < 3:
        raise BenchError("the decision run shows too few clock edges; see column.log")

    def first_after(moments, edge, k, what):
        found = moments[(moments > edge) & (moments < edge + 1e-9 * period / 2)]
        if not found.size:
            raise BenchError(f"slice {k}: {what} did not happen within half a period of the edge at {edge:.4g} s; see column.log")
        return found[0]

    taus, decisions = [], []
    for k in range(1, SLICES + 1):
        latch_p, latch_n, output = columns[3 * k - 1], columns[3 * k], columns[3 * k + 1]
        difference = latch_n - latch_p
        for edge in edges[1:3]:
            small = first_after(crossings(times, difference, REGENERATION_FROM_V, True), edge, k, "regeneration")
            large = first_after(crossings(times, difference, REGENERATION_TO_V, True), edge, k, "regeneration")
            taus.append(1e12 * (large - small) / math.log(REGENERATION_TO_V / REGENERATION_FROM_V))
        decisions.append(1e12 * (first_after(crossings(times, output, half, True), edges[1], k, "q") - edges[1]))
    tau = float(np.median(taus))
    return tau, float(np.median(decisions)) + tau * math.log(1e-3 * OVERDRIVE_MV)


# PREAMPLIFIER LAG
def ramp_points():
    """PWL points of full-scale ramps up and down at each slope, and the time at which they end."""
    low, high = VREFN - LAG_OVERRANGE_V, VREFP + LAG_OVERRANGE_V
    time, words = 0.0, [0.0, low]
    for slope in LAG_SLOPES_V_PER_NS:
        span = (high - low) / slope
        for start, end in ((low, high), (high, low)):
            time += LAG_HOLD_NS
            words += [time, start]
            time += span
            words += [time, end]
    time += LAG_HOLD_NS
    words += [time, low]
    return words, time


def lag_control():
    """Every slice's source playing the same full-scale ramps, through its own 50 ohm."""
    words, stop = ramp_points()
    text = " ".join(f"{value:.6g}n" if index % 2 == 0 else f"{value:.6f}" for index, value in enumerate(words))
    control = []
    for k in range(1, SLICES + 1):
        control += [f"alter vin{k}_level dc = {words[1]:.6f}", f"alter @vin{k}_level[pwl] = [ {text} ]"]
    control += [f"tran 2p {stop:.6g}n 0 {LAG_STEP_PS}p"]
    control += [f"let out{k} = v(xslice{k}.preamp_p) - v(xslice{k}.preamp_n)" for k in range(1, SLICES + 1)]
    control += ["set wr_singlescale", "set wr_vecnames",
                "wrdata lags.txt v(in_source1) " + " ".join(f"out{k}" for k in range(1, SLICES + 1))]
    return control


def read_lags(folder, zeros):
    """Lag of each preamplifier's output zero crossing behind vin's crossing of its static zero.

    Taking the crossing at the static zero keeps the preamplifier's offset out of the lag.
    """
    columns = read_columns(folder / "lags.txt", SLICES + 2)
    times, vin, outputs = columns[0], columns[1], columns[2:]
    rise = np.zeros((SLICES, len(LAG_SLOPES_V_PER_NS)))
    fall = np.zeros_like(rise)
    for k, output in enumerate(outputs):
        for direction, table in ((True, rise), (False, fall)):
            inputs = crossings(times, vin, zeros[k], direction)
            outs = crossings(times, output, 0.0, direction)
            if len(inputs) != len(LAG_SLOPES_V_PER_NS):
                raise BenchError(f"slice {k + 1}: the ramps did not cross its zero once each; see column.log")
            for index, moment in enumerate(inputs):
                later = outs[outs >= moment - 50e-12]
                if not later.size:
                    raise BenchError(f"slice {k + 1}: its output never followed ramp {index + 1}; see column.log")
                table[k, index] = 1e12 * (later[0] - moment)
    return rise, fall


# PARAMETERS
def parameters(settings):
    """The column's parameters at one corner, mode and draw.

    One deck runs the offset search, the gain and bandwidth, the regeneration and, in fast
    mode, the lag ramps in turn on the same column, so that the kit's models are read once.
    The noise deck follows on its own.
    """
    fast = settings["lowpower"] < 0.5
    nodes = [f"v(q{k}) v(tap{k}) v(xslice{k}.preamp_p) v(xslice{k}.preamp_n) v(xslice{k}.latch_p) v(xslice{k}.latch_n)"
             for k in range(1, SLICES + 1)]
    control = ["save v(clk) v(in_source1) " + " ".join(nodes)]
    control += search_control() + linear_control() + regeneration_control(settings)
    if fast:
        control += lag_control()
    printed = run(settings, "column", deck("Sesfla column parameters", settings, column(NOMINAL_TAPS), control))
    taps, offsets_mv = read_search(printed)
    gain, zeros, bandwidth = read_linear(printed, settings["folder"])
    tau, intercept = read_regeneration(settings)
    tables = {}
    if fast:
        rise, fall = read_lags(settings["folder"], zeros)
        tables = {"lag_slope_v_per_ns": list(LAG_SLOPES_V_PER_NS), "lag_rise_ps": rise.tolist(), "lag_fall_ps": fall.tolist()}

    # The latch compares the preamplifier output, so its noise is read at the output and
    # referred back through the gain at low frequency.
    noise_v = noise(settings, taps) / gain[NOISE_SLICE - 1]

    segments = np.diff(np.concatenate([[VREFN], taps, [VREFP]]))
    return {
        "vrefn_v": VREFN,
        "vrefp_v": VREFP,
        "period_ns": settings["period_ns"],
        "taps_v": taps.tolist(),
        "segment_sigma": float(np.std(segments / np.mean(segments), ddof=1)),
        "offsets_mv": offsets_mv.tolist(),
        "noise_uv": 1e6 * noise_v,
        "tau_ps": tau,
        "decision_intercept_ps": intercept,
        "decision_budget_ps": 1e3 * settings["period_ns"] - REGISTER_SETUP_PS,
        "bandwidth_mhz": 1e-6 * bandwidth,
        "preamp_gain": gain.tolist(),
        **tables,
    }


def settings_from_environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_LOWPOWER")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    lowpower = float(os.environ["SIGNOFF_LOWPOWER"])
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "lowpower": lowpower,
        "period_ns": 16.0 if lowpower > 0.5 else 4.0,
    }


def main():
    try:
        settings = settings_from_environment()
        values = parameters(settings)
        path = settings["folder"] / "model_parameters.json"
        path.write_text(json.dumps(values, indent=1) + "\n")
        checked = model.read_parameters(path)
    except (BenchError, model.ParameterError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print(f"preamp_gain_mean = {np.mean(values['preamp_gain']):.4g}")
    print(f"noise_uv is an estimate from .noise of the preamplifier at slice {NOISE_SLICE}, latches in reset")
    for name, value in {**model.extracted(checked), **model.results(checked)}.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
