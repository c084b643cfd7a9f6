import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import agreement_bench as agreement  # noqa: E402
import model_bench  # noqa: E402
import ramp_codes  # noqa: E402
import sesfla_model as model  # noqa: E402
import sine_codes  # noqa: E402

SUPPLY_V = 1.8
INSTANCES = 2000
SPREAD_PERCENTILES = (5, 95)
OVERDRIVE_RANGE_V = (1e-4, 0.1)
POWER_BLOCKS = ["preamplifiers", "bias\ngenerator", "latches and\nclock driver", "encoder"]

# A full-scale sine spans all 32 codes, so its amplitude is 16 codes.
FULL_SCALE_CODES = model.CODES / 2
SPECTRUM_FLOOR_DBFS = -100.0

# FIGURE STYLE
FIGURE_SIZE = (5.0, 3.2)
DPI = 100
FAST = "fast mode, 250 MS/s"
LOW_POWER = "low-power mode, 62.5 MS/s"

# LOG PATTERNS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODE_TAG = re.compile(rf"\blowpower=({NUMBER})")
RUN_FOLDER = re.compile(r"^(?P<corner>.+?)_lowpower_(?P<mode>\d+(?:\.\d+)?)(?:_sample_(?P<sample>\d+))?$")
SPICE_SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(Exception):
    """An input is missing, unreadable, or holds too little to draw its figure."""


# LOG READING
def log_values(path, names, lowpower=None):
    """Values printed as `name = value` or `name=value` in a bench log, each found once.

    A summary line from `signoff sim` that carries a lowpower=x tag counts only for that
    mode, so one summary file may serve both modes.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if lowpower is not None:
        lines = [line for line in lines if all(float(tag) == lowpower for tag in MODE_TAG.findall(line))]
    where = "" if lowpower is None else f" for lowpower={lowpower:g}"
    values = {}
    for name in names:
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*({NUMBER})(?![\w.])")
        found = {float(match) for line in lines for match in pattern.findall(line)}
        if not found:
            raise PlotError(f"{path}: no single value of {name}{where}")
        if len(found) > 1:
            raise PlotError(f"{path}: {name} has {len(found)} different values{where}")
        values[name] = found.pop()
    return values


def deck_parameter_v(path, name):
    """A .param of a SPICE deck as run, with its scale suffix applied."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*({NUMBER})(meg|[fpnumkg])?[a-z]*\s*$", re.IGNORECASE)
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            return float(match.group(1)) * SPICE_SCALES[(match.group(2) or "").lower()]
    raise PlotError(f"{path}: no plain .param {name}")


def run_folder(path):
    match = RUN_FOLDER.match(Path(path).name)
    if not match:
        raise PlotError(f"{path}: the folder name does not read <corner>_lowpower_<mode>")
    return match.group("corner"), float(match.group("mode")), match.group("sample")


def parameters_of(folder):
    return model.read_parameters(Path(folder) / "model_parameters.json")


# AGREEMENT RAMP
def agreement_ramps(folder):
    ramps = []
    for first, last in agreement.PARTS:
        path = Path(folder) / f"ramp_part{first}.txt"
        try:
            codes, inputs = agreement.sampled_codes(path, SUPPLY_V)
        except ramp_codes.WaveError as error:
            raise PlotError(f"{path.name}: {error}") from None
        ramps.append((first, last, codes, inputs))
    return ramps


def instance_spread(parameters):
    drawn = model.draw_transitions(parameters, np.random.default_rng(1), INSTANCES)
    return {
        "dnl": np.percentile(model.dnl(drawn), SPREAD_PERCENTILES, axis=0),
        "inl": np.percentile(model.inl(drawn), SPREAD_PERCENTILES, axis=0),
    }


# SINE RECORD
def transistor_sine(folder):
    path = Path(folder) / "sine_waves.txt"
    try:
        codes, _ = ramp_codes.sample_codes(ramp_codes.read_waves(path), SUPPLY_V)
    except ramp_codes.WaveError as error:
        raise PlotError(f"{path.name}: {error}") from None
    if len(codes) < model.RECORD:
        raise PlotError(f"{path}: {len(codes)} codes, fewer than the record of {model.RECORD}")
    return codes[: model.RECORD]


def model_sine(parameters):
    times, signal, slope, _ = model.sine_record(parameters)
    codes = model.convert(parameters, model.measured_transitions(parameters), times, signal, slope,
                          np.random.default_rng(1))
    return [int(code) for code in codes]


def sine_result(record):
    """The record's spectrum in dBFS from DC to half the sample rate, and its SNDR."""
    return spectrum_dbfs(record), sine_codes.figures(record, model.CYCLES)["sndr_db"]


def spectrum_dbfs(record):
    powers = np.array(sine_codes.spectrum(record))
    full_scale = FULL_SCALE_CODES ** 2 / 2
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(powers / full_scale)
    return np.maximum(levels, SPECTRUM_FLOOR_DBFS)


# SIGN-OFF RUNS
def offset_samples(signoff, corner, lowpower):
    folder = Path(signoff) / "spec" / "offset"
    samples = {}
    for path in folder.glob(f"{corner}_lowpower_{lowpower}_sample_*"):
        _, _, sample = run_folder(path)
        if sample is not None:
            samples[int(sample)] = log_values(path / "run.log", ["offset_mv"])["offset_mv"]
    if len(samples) < 2:
        raise PlotError(f"{folder}: fewer than two {corner} samples with lowpower={lowpower}")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise PlotError(f"{folder}: the {corner} samples with lowpower={lowpower} are not numbered 1 to {len(samples)}")
    return np.array([samples[number] for number in sorted(samples)])


def decision_points(signoff):
    """Measured decision time and the overdrive of its deck, for each corner run in fast mode."""
    folder = Path(signoff) / "spec" / "decision"
    points = []
    for path in sorted(folder.glob("*_lowpower_0")):
        corner, _, _ = run_folder(path)
        decision_ns = log_values(path / "run.log", ["decision_ns"])["decision_ns"]
        overdrive_v = deck_parameter_v(path / "run.sp", "overdrive")
        points.append((corner, overdrive_v, 1e3 * decision_ns))
    if not points:
        raise PlotError(f"{folder}: no fast-mode decision run")
    return points


def power_split(signoff, bias_log, lowpower):
    """Power of each block in mW, in the order of POWER_BLOCKS."""
    run_log = Path(signoff) / "spec" / "power" / f"tt_lowpower_{lowpower}" / "run.log"
    power = log_values(run_log, ["analog_mw", "digital_mw"])
    bias = log_values(bias_log, ["tail_pre_middle_ua", "bias_power_uw"], float(lowpower))
    # The middle slice's tail stands for the column. Slice 1 carries about 8% less, because
    # its tail has the least drain voltage.
    preamplifiers = model.SLICES * 1e-6 * bias["tail_pre_middle_ua"] * SUPPLY_V * 1e3
    generator = 1e-3 * bias["bias_power_uw"]
    # The rest of the analog column (latches, SR latches, clock driver) has no bench of its
    # own, so it is the analog supply's power less the preamplifiers and the generator.
    rest = power["analog_mw"] - preamplifiers - generator
    if rest <= 0:
        raise PlotError(f"{run_log}: the preamplifiers and the bias generator draw more than the analog supply")
    return [preamplifiers, generator, rest, power["digital_mw"]]


# FIGURES
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True)
    for panel in np.atleast_1d(axes):
        panel.spines["top"].set_visible(False)
        panel.spines["right"].set_visible(False)
        panel.grid(True, color="0.9", linewidth=0.6)
        panel.set_axisbelow(True)
    return figure, axes


def source_note(axes, text, corner="lower right"):
    vertical, horizontal = corner.split()
    x = 0.98 if horizontal == "right" else 0.02
    y = 0.03 if vertical == "lower" else 0.97
    axes.text(x, y, text, transform=axes.transAxes, ha=horizontal, va="bottom" if vertical == "lower" else "top",
              fontsize=7, color="0.35", bbox={"facecolor": "white", "edgecolor": "0.8", "boxstyle": "round,pad=0.25"})


def save(figure, folder, name):
    path = Path(folder) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def transfer_figure(parameters, ramps, folder):
    figure, axes = new_figure()
    inputs = np.concatenate([ramp[3] for ramp in ramps])
    codes = np.concatenate([ramp[2] for ramp in ramps])
    order = np.argsort(inputs, kind="stable")
    ideal = model.ladder_taps(parameters, np.zeros(model.SEGMENTS))
    levels = np.concatenate([[inputs[order][0]], ideal, [inputs[order][-1]]])
    axes.step(levels, np.arange(model.CODES + 1), where="post", color="0.6", linewidth=0.8, label="ideal")
    axes.step(inputs[order], codes[order], where="post", color="C0", linewidth=1.2, label="transistor ramp")
    axes.set_xlabel("input voltage (V)")
    axes.set_ylabel("output code")
    axes.set_ylim(-1, model.CODES)
    axes.legend(loc="upper left", fontsize=7, frameon=False)
    source_note(axes, "extracted blocks")
    figure.tight_layout()
    save(figure, folder, "transfer.png")


def linearity_figure(transistor, replayed, spread, folder):
    figure, (dnl_axes, inl_axes) = new_figure(rows=2)
    dnl_codes = np.arange(1, model.SLICES)
    inl_codes = np.arange(1, model.SLICES + 1)
    for axes, codes, name in ((dnl_axes, dnl_codes, "dnl"), (inl_axes, inl_codes, "inl")):
        low, high = spread[name]
        first, last = SPREAD_PERCENTILES
        axes.fill_between(codes, low, high, color="C1", alpha=0.2, linewidth=0,
                          label=f"model, {first}th to {last}th percentile of {INSTANCES} instances")
        axes.plot(codes, getattr(model, name)(replayed), color="C1", linewidth=1.0, label="model replaying the ramp")
        axes.plot(codes, getattr(model, name)(transistor), color="C0", marker="o", markersize=2.5, linewidth=0.8,
                  label="transistor ramp")
        axes.axhline(0.0, color="0.5", linewidth=0.5)
        axes.set_ylabel(f"{name.upper()} (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(0, model.CODES)
    handles, labels = dnl_axes.get_legend_handles_labels()
    figure.legend(handles[::-1], labels[::-1], loc="upper center", ncol=1, fontsize=6.5, frameon=False)
    source_note(inl_axes, "extracted blocks and model")
    figure.tight_layout(rect=(0, 0, 1, 0.8))
    save(figure, folder, "linearity.png")


def spectrum_figure(parameters, transistor, replayed, folder):
    figure, axes = new_figure()
    rate_mhz = 1e3 / parameters["period_ns"]
    frequencies = rate_mhz * np.arange(model.RECORD // 2 + 1) / model.RECORD
    traces = ((transistor, "transistor sine", "C0", "-"), (replayed, "model", "C1", "--"))
    for (levels, sndr), name, colour, style in traces:
        axes.plot(frequencies[1:], levels[1:], color=colour, linestyle=style, marker="o", markersize=2,
                  linewidth=0.8, label=f"{name}, SNDR {sndr:.1f} dB")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_xlim(0, rate_mhz / 2)
    axes.set_ylim(SPECTRUM_FLOOR_DBFS, 5)
    axes.legend(loc="upper left", fontsize=7, frameon=False)
    source_note(axes, "extracted blocks and model", "lower left")
    figure.tight_layout()
    save(figure, folder, "spectrum.png")


def offsets_figure(fast, low_power, corner, folder):
    figure, axes = new_figure()
    everything = np.concatenate([fast, low_power])
    edges = np.arange(np.floor(everything.min()), np.ceil(everything.max()) + 1.0, 1.0)
    for values, name, colour in ((fast, "fast mode", "C0"), (low_power, "low-power mode", "C1")):
        axes.hist(values, bins=edges, histtype="stepfilled", alpha=0.35, color=colour, edgecolor=colour, linewidth=1.0,
                  label=f"{name}, {len(values)} samples, sigma {np.std(values, ddof=1):.2f} mV")
    axes.set_xlabel("comparator offset (mV)")
    axes.set_ylabel("samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(loc="upper left", fontsize=7, frameon=False)
    source_note(axes, f"extracted blocks, {corner}", "upper right")
    figure.tight_layout()
    save(figure, folder, "offsets.png")


def decision_figure(models, points, folder):
    figure, axes = new_figure()
    overdrive_v = np.logspace(np.log10(OVERDRIVE_RANGE_V[0]), np.log10(OVERDRIVE_RANGE_V[1]), 200)
    budgets = set()
    for number, (label, parameters) in enumerate(models):
        law_ps = parameters["decision_intercept_ps"] - parameters["tau_ps"] * np.log(overdrive_v)
        axes.plot(1e3 * overdrive_v, law_ps, color=f"C{number}", linewidth=1.2,
                  label=f"model, {label}, from clk, tau {parameters['tau_ps']:.0f} ps")
        budgets.add(parameters["decision_budget_ps"])
    for budget_ps in budgets:
        axes.axhline(budget_ps, color="C3", linestyle="--", linewidth=1.0)
        axes.text(1e3 * OVERDRIVE_RANGE_V[1], budget_ps, f"decision budget {budget_ps:.0f} ps", color="C3", fontsize=7,
                  ha="right", va="bottom")
    for number, (corner, overdrive, decision_ps) in enumerate(points):
        axes.plot(1e3 * overdrive, decision_ps, linestyle="none", marker="os^v"[number % 4], markersize=5,
                  color="k", markerfacecolor="none" if number else "k", label=f"decision bench, {corner}, from ck at the slice")
    axes.set_xscale("log")
    axes.set_xlim(1e3 * OVERDRIVE_RANGE_V[0], 1e3 * OVERDRIVE_RANGE_V[1])
    axes.set_ylim(0, 1.15 * max(budgets))
    axes.set_xlabel("input overdrive (mV)")
    axes.set_ylabel("decision time (ps)")
    axes.legend(loc="center right", fontsize=7, frameon=False)
    source_note(axes, "model and extracted blocks", "lower left")
    figure.tight_layout()
    save(figure, folder, "decision.png")


def power_figure(fast, low_power, folder):
    figure, axes = new_figure()
    places = np.arange(len(POWER_BLOCKS))
    width = 0.38
    for offset, split, name, colour in ((-width / 2, fast, FAST, "C0"), (width / 2, low_power, LOW_POWER, "C1")):
        bars = axes.bar(places + offset, split, width, color=colour, label=f"{name}, {sum(split):.2f} mW in all")
        axes.bar_label(bars, fmt="%.2f", fontsize=6.5, padding=1)
    axes.set_xticks(places, POWER_BLOCKS, fontsize=7.5)
    axes.set_ylabel("power (mW)")
    axes.set_ylim(0, 1.2 * max(fast + low_power))
    axes.legend(loc="upper right", fontsize=7, frameon=False)
    source_note(axes, "extracted blocks", "upper left")
    figure.tight_layout()
    save(figure, folder, "power.png")


# MAIN
def arguments_parser():
    parser = argparse.ArgumentParser(description="Datasheet figures of Sesfla from its bench outputs")
    parser.add_argument("--agreement", required=True, type=Path,
                        help="agreement bench run folder, with ramp_part*.txt and model_parameters.json")
    parser.add_argument("--model", required=True, type=Path, nargs="+",
                        help="model bench run folders named <corner>_lowpower_<mode>. "
                             "The first also sets the instance spread of the linearity figure.")
    parser.add_argument("--sine", required=True, type=Path, help="sine bench run folder, with sine_waves.txt")
    parser.add_argument("--signoff", required=True, type=Path, help="sign-off output folder, holding spec/")
    parser.add_argument("--bias-log", required=True, type=Path,
                        help="output of the bias bench in both modes, a summary line for each")
    parser.add_argument("--offset-corner", default="ss_cold", help="corner of the offset histogram")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    return parser


def main(arguments):
    options = arguments_parser().parse_args(arguments)

    # INPUTS
    # Every input is read before the first figure is drawn, so that a missing one leaves no
    # half-made set of figures behind.
    try:
        agreement_parameters = parameters_of(options.agreement)
        ramps = agreement_ramps(options.agreement)
        transistor, replayed = agreement.replay_transitions(agreement_parameters, ramps, np.random.default_rng(1))
        models = []
        for folder in options.model:
            corner, mode, sample = run_folder(folder)
            label = corner + (", low power" if mode > 0.5 else "") + (f", sample {sample}" if sample else "")
            models.append((label, parameters_of(folder)))
        spread = instance_spread(models[0][1])
        sines = [sine_result(transistor_sine(options.sine)), sine_result(model_sine(agreement_parameters))]
        offsets = [offset_samples(options.signoff, options.offset_corner, mode) for mode in (0, 1)]
        points = decision_points(options.signoff)
        power = [power_split(options.signoff, options.bias_log, 0),
                 power_split(options.signoff, options.bias_log, 1)]
    except (PlotError, model.ParameterError, model_bench.BenchError, ramp_codes.WaveError, ValueError,
            OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    # FIGURES
    plt.rcParams.update({"font.size": 8, "axes.labelsize": 8, "legend.fontsize": 7})
    options.out.mkdir(parents=True, exist_ok=True)
    transfer_figure(agreement_parameters, ramps, options.out)
    linearity_figure(transistor, replayed, spread, options.out)
    spectrum_figure(agreement_parameters, *sines, options.out)
    offsets_figure(*offsets, options.offset_corner, options.out)
    decision_figure(models, points, options.out)
    power_figure(*power, options.out)

    # FIGURES QUOTED IN THE DATASHEET
    for name, codes in (("transistor ramp", transistor), ("model replaying it", replayed)):
        print(f"{name}: worst DNL {np.max(np.abs(model.dnl(codes))):.3f} LSB, "
              f"worst INL {np.max(np.abs(model.inl(codes))):.3f} LSB")
    print(f"sine: SNDR {sines[0][1]:.2f} dB on transistors, {sines[1][1]:.2f} dB in the model")
    for name, values in (("fast mode", offsets[0]), ("low-power mode", offsets[1])):
        print(f"offset sigma, {name}: {np.std(values, ddof=1):.2f} mV over {len(values)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
