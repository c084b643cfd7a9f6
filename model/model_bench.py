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
def column(inputs, clock):
    """31 slices on their ladder, with the bias generator, the clock driver and the column wires.

    inputs is "own" for a source of its own at each slice, in_source1 to in_source31 through
    50 ohm, or "shared" for every slice fed through its own 50 ohm from in_source. clock is
    "running" for the sample clock or "reset" to hold every latch in reset.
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
        "vclock clock_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})"
        if clock == "running" else "vclock clock_source 0 0",
        "rclock clock_source clk 50",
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
        source = f"in_source{k}" if inputs == "own" else "in_source"
        lines += [
            f"rin{k} {source} vin{k} 50",
            f"cvin{k} vin{k} vssa 2f",
            f"rck{k} ck{k - 1} ck{k} 2.5",
            f"rvbp{k} vbp{k - 1} vbp{k} 5",
            f"rvbl{k} vbl{k - 1} vbl{k} 5",
            f"cck{k} ck{k} vssa 3f",
            f"cvbp{k} vbp{k} vssa 3f",
            f"cvbl{k} vbl{k} vssa 3f",
            f"ctap{k} tap{k} vssa 3f",
            f"xslice{k} vin{k} tap{k} tap{k - 1} ck{k} vbp{k} vbl{k} lowpower q{k} vdda vssa sesfla_slice",
            f"xload{k}_n load{k} q{k} vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"xload{k}_p load{k} q{k} vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86",
            f"cq{k} q{k} vssa 10f",
        ]
    return lines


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


# TAPS AND OFFSETS
def offsets(settings):
    """Taps from the operating point, then the 31 trip points bisected together."""
    control = ["save " + " ".join(f"v(q{k}) v(tap{k})" for k in range(1, SLICES + 1)),
               "let tstop = 2 * period", f"let tmax = period * {SEARCH_STEP_SHARE}", "let half = vdd_level / 2",
               "op"]
    for k in range(1, SLICES + 1):
        control += [f"let tap{k} = v(tap{k})", f'set tap{k} = "$&tap{k}"']
    control += ["setplot const", "destroy all"]
    for k in range(1, SLICES + 1):
        control += [f"let tap{k} = $tap{k}", f"let low{k} = -{SEARCH_MV}m", f"let high{k} = {SEARCH_MV}m"]
    control += ["let failures = 0", f"repeat {SEARCH_STEPS}"]
    for k in range(1, SLICES + 1):
        control += [f"  let middle{k} = (low{k} + high{k}) / 2", f"  let level{k} = tap{k} + middle{k}",
                    f"  alter vin{k}_level dc = level{k}"]
    control += ["  tran 10p $&tstop 0 $&tmax", "  let time_end = time[length(time) - 1]", '  set time_end = "$&time_end"']
    for k in range(1, SLICES + 1):
        control += [f"  let q{k}_end = v(q{k})[length(time) - 1]", f'  set q{k}_end = "$&q{k}_end"']
    control += ["  setplot const", "  if $time_end < tstop * 0.999", "    let failures = failures + 1", "  end"]
    for k in range(1, SLICES + 1):
        control += [f"  if $q{k}_end > half", f"    let high{k} = middle{k}", "  else", f"    let low{k} = middle{k}", "  end"]
    control += ["  destroy all", "end", "echo search_failures = $&failures"]
    for k in range(1, SLICES + 1):
        control += [f"let offset{k} = (low{k} + high{k}) / 2 * 1000",
                    f"let bracketed{k} = (low{k} gt -{SEARCH_MV}m) * (high{k} lt {SEARCH_MV}m)",
                    f"echo tap_v{k} = $&tap{k}", f"echo offset_mv{k} = $&offset{k}", f"echo bracketed{k} = $&bracketed{k}"]
    body = column("own", "running") + [""] + [f"vin{k}_level in_source{k} 0 {VREFN + 0.025 * k}" for k in range(1, SLICES + 1)]
    printed = run(settings, "offsets", deck("Sesfla column offsets by bisection", settings, body, control))
    failures = printed_values(printed, "search_failures").get("search_failures")
    if failures is None or failures != 0:
        raise BenchError("the offset search lost the transient in some steps; see offsets.log")
    taps = printed_values(printed, "tap_v")
    found = printed_values(printed, "offset_mv")
    bracketed = printed_values(printed, "bracketed")
    if len(taps) != SLICES or len(found) != SLICES or len(bracketed) != SLICES:
        raise BenchError("the offset search printed too few taps or offsets; see offsets.log")
    if not all(bracketed.values()):
        raise BenchError(f"a trip point lies outside plus or minus {SEARCH_MV:g} mV; see offsets.log")
    return (np.array([taps[f"tap_v{k}"] for k in range(1, SLICES + 1)]),
            np.array([found[f"offset_mv{k}"] for k in range(1, SLICES + 1)]))


# GAIN, BANDWIDTH AND NOISE
def linear(settings, taps):
    """Preamplifier gain and static zero of every slice, and the bandwidth and input-referred noise of one."""
    differences = [f"v(xslice{k}.preamp_p) - v(xslice{k}.preamp_n)" for k in range(1, SLICES + 1)]
    control = ["save " + " ".join(f"v(xslice{k}.preamp_p) v(xslice{k}.preamp_n)" for k in range(1, SLICES + 1))]
    for side, shift in (("below", -1e-3), ("above", 1e-3)):
        control += [f"alter vin{k}_level dc = {taps[k - 1] + shift:.6f}" for k in range(1, SLICES + 1)]
        control += ["op"]
        control += [f"let {side}{k} = {difference}" for k, difference in enumerate(differences, start=1)]
        control += [f'set {side}{k} = "$&{side}{k}"' for k in range(1, SLICES + 1)]
        control += ["setplot const", "destroy all"]
        control += [f"let {side}{k} = ${side}{k}" for k in range(1, SLICES + 1)]
    for k in range(1, SLICES + 1):
        control += [f"let gain{k} = (above{k} - below{k}) / 2m", f"let zero{k} = {taps[k - 1]:.6f} - (above{k} + below{k}) / 2 / gain{k}",
                    f"echo gain{k} = $&gain{k}", f"echo zero_v{k} = $&zero{k}"]
    control += [f"alter vin{k}_level dc = {taps[k - 1]:.6f}" for k in range(1, SLICES + 1)]
    control += ["ac dec 20 1e6 1e11", "set wr_singlescale", "set wr_vecnames",
                f"let gain_ac = mag({differences[NOISE_SLICE - 1]})", "wrdata ac_gain.txt gain_ac"]
    sources = [f"vin{k}_level in_source{k} 0 dc {taps[k - 1]:.6f}" + (" ac 1" if k == NOISE_SLICE else "")
               for k in range(1, SLICES + 1)]
    body = column("own", "reset") + [""] + sources
    printed = run(settings, "linear", deck("Sesfla column gain and bandwidth", settings, body, control))
    gains = printed_values(printed, "gain")
    zeros = printed_values(printed, "zero_v")

    # The noise is an estimate from .noise with the latches held in reset, because ngspice has
    # no periodic noise analysis and its devices are silent in transient. A noise analysis
    # saves nothing once a save list is set, so it runs in a deck of its own.
    control = [f"noise v(xslice{NOISE_SLICE}.preamp_p, xslice{NOISE_SLICE}.preamp_n) vin{NOISE_SLICE}_level dec 20 1e3 1e11",
               "setplot noise2", "echo output_noise_v = $&onoise_total"]
    printed = run(settings, "noise", deck("Sesfla preamplifier noise", settings, body, control, solver="sparse"))
    noise = printed_values(printed, "output_noise_v").get("output_noise_v")
    if len(gains) != SLICES or len(zeros) != SLICES or noise is None or not noise > 0:
        raise BenchError("the gain or noise run printed too little; see linear.log and noise.log")
    frequency, magnitude = read_columns(settings["folder"] / "ac_gain.txt", 2)
    corner = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < corner)[0]
    if not below.size or below[0] == 0:
        raise BenchError("the preamplifier gain does not fall 3 dB between 1 MHz and 100 GHz")
    last = below[0]
    bandwidth = float(np.interp(corner, magnitude[[last, last - 1]], frequency[[last, last - 1]]))
    gain = np.array([gains[f"gain{k}"] for k in range(1, SLICES + 1)])
    zero = np.array([zeros[f"zero_v{k}"] for k in range(1, SLICES + 1)])
    # The latch compares the preamplifier output, so its noise is read at the output and
    # referred back through the gain at low frequency.
    return gain, zero, bandwidth, noise / gain[NOISE_SLICE - 1]


# REGENERATION
def regeneration(settings, trips):
    """Regeneration time constant and decision time of every slice, as medians over the column.

    tau is read from the exponential growth of the latch's differential output, which does
    not depend on how exactly the overdrive is known. The first cycle lies below the trip
    point and the next two above it, so that q rises on the second edge.
    """
    settings = {**settings, "period_ns": min(settings["period_ns"], REGENERATION_PERIOD_NS)}
    period = settings["period_ns"]
    sources = []
    for k in range(1, SLICES + 1):
        levels = [trips[k - 1] - 1e-3 * OVERDRIVE_MV] + [trips[k - 1] + 1e-3 * OVERDRIVE_MV] * 2
        # Level i is sampled by the clock edge at i + 0.5 periods and changes at the falling
        # edge after it, while the latch is in reset.
        words = []
        for index, level in enumerate(levels):
            start = index * period + (0.05 if index else 0.0)
            words += [f"{start:.4f}n", f"{level:.6f}", f"{(index + 1) * period:.4f}n", f"{level:.6f}"]
        sources.append(f"vin{k}_level in_source{k} 0 pwl(" + " ".join(words) + ")")
    stop = 3.0 * period
    nodes = " ".join(f"v(xslice{k}.latch_p) v(xslice{k}.latch_n) v(q{k})" for k in range(1, SLICES + 1))
    control = [f"save v(clk) {nodes}", f"tran 2p {stop:.4f}n 0 {REGENERATION_STEP_PS}p",
               "set wr_singlescale", "set wr_vecnames", f"wrdata decisions.txt v(clk) {nodes}"]
    body = column("own", "running") + [""] + sources
    run(settings, "decisions", deck("Sesfla column regeneration", settings, body, control))
    columns = read_columns(settings["folder"] / "decisions.txt", 3 * SLICES + 2)
    times, clock = columns[0], columns[1]
    half = settings["vdd"] / 2
    edges = crossings(times, clock, half, True)
    if len(edges) < 3:
        raise BenchError("the decision run shows too few clock edges; see decisions.log")

    def first_after(moments, edge, k, what):
        found = moments[(moments > edge) & (moments < edge + 1e-9 * period / 2)]
        if not found.size:
            raise BenchError(f"slice {k}: {what} did not happen within half a period of the edge at {edge:.4g} s; see decisions.log")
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


def lags(settings, zeros):
    """Lag of each preamplifier's output zero crossing behind vin's crossing of its static zero.

    Taking the crossing at the static zero keeps the preamplifier's offset out of the lag.
    """
    words, stop = ramp_points()
    text = " ".join(f"{value:.6g}n" if index % 2 == 0 else f"{value:.6f}" for index, value in enumerate(words))
    control = ["save v(in_source) " + " ".join(f"v(xslice{k}.preamp_p) v(xslice{k}.preamp_n)" for k in range(1, SLICES + 1)),
               f"tran 2p {stop:.6g}n 0 {LAG_STEP_PS}p"]
    control += [f"let out{k} = v(xslice{k}.preamp_p) - v(xslice{k}.preamp_n)" for k in range(1, SLICES + 1)]
    control += ["set wr_singlescale", "set wr_vecnames",
                "wrdata lags.txt v(in_source) " + " ".join(f"out{k}" for k in range(1, SLICES + 1))]
    body = column("shared", "running") + ["", f"vramp in_source 0 pwl({text})"]
    run(settings, "lags", deck("Sesfla preamplifier lag against slope", settings, body, control))
    columns = read_columns(settings["folder"] / "lags.txt", SLICES + 2)
    times, vin, outputs = columns[0], columns[1], columns[2:]
    rise = np.zeros((SLICES, len(LAG_SLOPES_V_PER_NS)))
    fall = np.zeros_like(rise)
    for k, output in enumerate(outputs):
        for direction, table in ((True, rise), (False, fall)):
            inputs = crossings(times, vin, zeros[k], direction)
            outs = crossings(times, output, 0.0, direction)
            if len(inputs) != len(LAG_SLOPES_V_PER_NS):
                raise BenchError(f"slice {k + 1}: the ramps did not cross its zero once each; see lags.log")
            for index, moment in enumerate(inputs):
                later = outs[outs >= moment - 50e-12]
                if not later.size:
                    raise BenchError(f"slice {k + 1}: its output never followed ramp {index + 1}; see lags.log")
                table[k, index] = 1e12 * (later[0] - moment)
    return rise, fall


# PARAMETERS
def comparators(settings):
    """Taps and offsets from the bisection, then regeneration at the trip points found."""
    taps, offsets_mv = offsets(settings)
    tau, intercept = regeneration(settings, taps + 1e-3 * offsets_mv)
    return taps, offsets_mv, tau, intercept


def preamplifiers(settings, taps):
    """Gain, static zero, bandwidth and noise at the taps found, and in fast mode the lag tables."""
    gain, zeros, bandwidth, noise = linear(settings, taps)
    if settings["lowpower"] > 0.5:
        return gain, bandwidth, noise, {}
    rise, fall = lags(settings, zeros)
    tables = {"lag_slope_v_per_ns": list(LAG_SLOPES_V_PER_NS), "lag_rise_ps": rise.tolist(), "lag_fall_ps": fall.tolist()}
    return gain, bandwidth, noise, tables


def parameters(settings):
    # The decks run one after the other. Side by side they need 3 GB, and with eight runs
    # of the column at once the machine runs out of memory.
    taps, offsets_mv, tau, intercept = comparators(settings)
    gain, bandwidth, noise, tables = preamplifiers(settings, taps)
    segments = np.diff(np.concatenate([[VREFN], taps, [VREFP]]))
    values = {
        "vrefn_v": VREFN,
        "vrefp_v": VREFP,
        "period_ns": settings["period_ns"],
        "taps_v": taps.tolist(),
        "segment_sigma": float(np.std(segments / np.mean(segments), ddof=1)),
        "offsets_mv": offsets_mv.tolist(),
        "noise_uv": 1e6 * noise,
        "tau_ps": tau,
        "decision_intercept_ps": intercept,
        "decision_budget_ps": 1e3 * settings["period_ns"] - REGISTER_SETUP_PS,
        "bandwidth_mhz": 1e-6 * bandwidth,
        "preamp_gain": gain.tolist(),
        **tables,
    }
    return values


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
