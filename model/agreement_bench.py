import json
import sys
from concurrent import futures
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import ramp_codes  # noqa: E402
import sesfla_model as model  # noqa: E402

SLICES = model.SLICES
LSB = (model_bench.VREFP - model_bench.VREFN) / model.CODES

# RAMP PARTS
# Four sweeps of at most eight transitions, each from half an LSB below its first
# transition to half an LSB above its last, at 1/16 LSB a clock cycle.
PARTS = ((1, 8), (9, 16), (17, 24), (25, 31))
STEPS_PER_LSB = 16
RESET_CYCLES = 4
SETTLING_CYCLES = 6
TAIL_CYCLES = 6

# Each part is a whole converter of about 1.5 GB with the encoder as logic. All four at
# once, beside the model bench's column, keep the bench within 7.5 GB while CI runs seven
# more jobs.
PARTS_AT_ONCE = 4

# A code registered at edge j was sampled at edge j - 3.
LATENCY = 3


def ramp_deck(settings, first, last):
    start = model_bench.VREFN + (first - 0.5) * LSB
    stop = model_bench.VREFN + (last + 0.5) * LSB
    cycles = round((stop - start) / LSB * STEPS_PER_LSB)
    period = settings["period_ns"]
    ramp_start = (RESET_CYCLES + SETTLING_CYCLES) * period
    ramp_stop = ramp_start + cycles * period
    end = ramp_stop + (TAIL_CYCLES + LATENCY) * period
    lines = [
        f"Sesfla agreement ramp over transitions {first} to {last}",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {ROOT / 'spice/sesfla_adc.spice'}",
        f".include {ROOT / 'build/encoder/sesfla_encoder_logic.spice'}",
        "",
        f".param vdd={settings['vdd']}",
        f".param lowpower={settings['lowpower']}",
        "",
        "* SUPPLIES AND REFERENCES",
        "vdda vdda 0 {vdd}",
        "vssa vssa 0 0",
        "vddd vddd 0 {vdd}",
        "vssd vssd 0 0",
        f"vrefp vrefp 0 {model_bench.VREFP}",
        f"vrefn vrefn 0 {model_bench.VREFN}",
        "iref vdda iref 20u",
        "vlowpower lowpower 0 {lowpower * vdd}",
        "",
        "* RESET AND CLOCK",
        f"vreset reset_source 0 pwl(0 0 {RESET_CYCLES * period}n 0 {RESET_CYCLES * period + 0.1}n {{vdd}})",
        "rreset reset_source rst_n 1k",
        f"vclock clock_source 0 pulse(0 {{vdd}} {period / 2}n 100p 100p {period / 2 - 0.1}n {period}n)",
        "rclock clock_source clk 50",
        "",
        "* INPUT",
        f"vinput input_source 0 pwl(0 {start:.6f} {ramp_start}n {start:.6f} {ramp_stop}n {stop:.6f})",
        "rinput input_source vin 50",
        "",
        "* CONVERTER",
        "xadc vin vrefp vrefn iref clk lowpower rst_n code0 code1 code2 code3 code4 vdda vssa vddd vssd sesfla_adc",
        *(f"ccode{bit} code{bit} 0 5f" for bit in range(5)),
        "",
        f".tran {period / 100}n {end}n 0 {period / 20}n",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "save v(clk) v(rst_n) v(vin) v(code0) v(code1) v(code2) v(code3) v(code4)",
        "set xtrtol=7",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata ramp_part{first}.txt v(clk) v(rst_n) v(vin) v(code0) v(code1) v(code2) v(code3) v(code4)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sampled_codes(path, vdd):
    """Codes with the input at the clock edge that sampled each of them."""
    columns = ramp_codes.read_waves(path)
    codes, _ = ramp_codes.sample_codes(columns, vdd)
    times = columns["time"]
    edges = ramp_codes.rising_crossings(times, columns["v(clk)"], vdd / 2)
    release = ramp_codes.rising_crossings(times, columns["v(rst_n)"], vdd / 2)[0]
    first = next(index for index, edge in enumerate(edges) if edge > release)
    registered = edges[first + ramp_codes.SETTLING_EDGES:][: len(codes)]
    sampled = [edges[edges.index(edge) - LATENCY] for edge in registered]
    inputs = [ramp_codes.value_at(times, columns["v(vin)"], moment) for moment in sampled]
    return np.array(codes), np.array(inputs)


def transitions_at_midpoints(codes, inputs, first, last):
    """Transition k lies midway between the last input below code k and the first at or above it."""
    found = []
    for k in range(first, last + 1):
        above = np.nonzero(codes >= k)[0]
        if not above.size or above[0] == 0:
            raise model_bench.BenchError(f"the ramp does not cross transition {k}")
        found.append(0.5 * (inputs[above[0] - 1] + inputs[above[0]]))
    return found


def replay_transitions(parameters, ramps, rng):
    """Transitions of the transistor ramps, and of the model replaying the same input samples.

    ramps holds (first, last, codes, inputs) for each part.
    """
    transistor, replayed = [], []
    for first, last, codes, inputs in ramps:
        transistor += transitions_at_midpoints(codes, inputs, first, last)
        times = 1e-9 * parameters["period_ns"] * np.arange(len(inputs))
        slope = np.gradient(inputs, times)
        replay = model.convert(parameters, model.measured_transitions(parameters), times,
                               lambda moment: np.interp(moment, times, inputs),
                               lambda moment: np.interp(moment, times, slope), rng)
        replayed += transitions_at_midpoints(replay, inputs, first, last)
    return np.array(transistor), np.array(replayed)


def run_part(settings, first, last):
    name = f"ramp_part{first}"
    model_bench.run(settings, name, ramp_deck(settings, first, last))
    try:
        return sampled_codes(settings["folder"] / f"{name}.txt", settings["vdd"])
    except ramp_codes.WaveError as error:
        raise model_bench.BenchError(f"{name}: {error}") from None


def main():
    try:
        settings = model_bench.settings_from_environment()
        with futures.ThreadPoolExecutor(1) as blocks, futures.ThreadPoolExecutor(PARTS_AT_ONCE) as ramp_parts:
            model_run = blocks.submit(model_bench.parameters, settings)
            parts = [ramp_parts.submit(run_part, settings, first, last) for first, last in PARTS]
            values = model_run.result()
            ramps = [part.result() for part in parts]
        path = settings["folder"] / "model_parameters.json"
        path.write_text(json.dumps(values, indent=1) + "\n")
        parameters = model.read_parameters(path)
        rng = np.random.default_rng(1)
        transistor, replayed = replay_transitions(
            parameters, [(first, last, *ramp) for (first, last), ramp in zip(PARTS, ramps)], rng)
    except (model_bench.BenchError, model.ParameterError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        return 1
    transistor_inl = model.inl(transistor)
    model_inl = model.inl(replayed)
    print("transistor_inl_lsb: " + " ".join(f"{value:.3f}" for value in transistor_inl))
    print("model_inl_lsb: " + " ".join(f"{value:.3f}" for value in model_inl))
    print(f"transistor_worst_inl_lsb = {np.max(np.abs(transistor_inl)):.4f}")
    print(f"model_worst_inl_lsb = {np.max(np.abs(model_inl)):.4f}")
    print(f"inl_error_lsb = {np.max(np.abs(transistor_inl - model_inl)):.4f}")
    # The sine bench runs the same record on a mismatch-free converter, so this is the
    # model's figure to set beside it.
    print(f"model_sndr_db = {model.instance_sndr_db(parameters, model.measured_transitions(parameters), rng):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
