import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate

SLICES = 31
SEGMENTS = SLICES + 1
CODES = SLICES + 1

# Coherent record of the sine bench, 61 cycles in 128 samples.
RECORD = 128
CYCLES = 61

# Peak slope of a full-scale sine near Nyquist in fast mode.
FULL_SLOPE_V_PER_S = 0.30e9

PARAMETERS = {
    "vrefn_v": float,
    "vrefp_v": float,
    "period_ns": float,
    "taps_v": list,
    "segment_sigma": float,
    "offsets_mv": list,
    "noise_uv": float,
    "tau_ps": float,
    "decision_intercept_ps": float,
    "decision_budget_ps": float,
    "bandwidth_mhz": float,
}

# The lag tables come as a group or not at all. Without them the model gives the static
# figures only, as it does in low-power mode, where no row asks for a sine.
LAG_PARAMETERS = {
    "lag_slope_v_per_ns": list,
    "lag_rise_ps": list,
    "lag_fall_ps": list,
}


class ParameterError(Exception):
    """The parameter file is missing, garbled, or holds a value the model cannot use."""


# PARAMETERS
def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} does not exist")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(values, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    return check_parameters(values, str(path))


def check_parameters(values, source="parameters"):
    missing = sorted(set(PARAMETERS) - set(values))
    if missing:
        raise ParameterError(f"{source}: missing {', '.join(missing)}")
    given = set(LAG_PARAMETERS) & set(values)
    if given and given != set(LAG_PARAMETERS):
        raise ParameterError(f"{source}: missing {', '.join(sorted(set(LAG_PARAMETERS) - given))}")
    expected = {**PARAMETERS, **LAG_PARAMETERS} if given else PARAMETERS
    checked = dict(values)
    for name, kind in expected.items():
        value = values[name]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{source}: {name} is not a finite number")
            checked[name] = float(value)
        else:
            try:
                array = np.asarray(value, dtype=float) if isinstance(value, list) else None
            except (TypeError, ValueError):
                array = None
            if array is None or array.ndim not in (1, 2) or array.size == 0 or not np.all(np.isfinite(array)) \
                    or any(isinstance(item, bool) for item in np.ravel(np.asarray(value, dtype=object))):
                raise ParameterError(f"{source}: {name} is not a list of finite numbers")
            checked[name] = array
    for name in ("taps_v", "offsets_mv"):
        if len(checked[name]) != SLICES:
            raise ParameterError(f"{source}: {name} holds {len(checked[name])} values, not {SLICES}")
    if given:
        check_lags(checked, source)
    for name in ("period_ns", "tau_ps", "bandwidth_mhz"):
        if checked[name] <= 0:
            raise ParameterError(f"{source}: {name} is not positive")
    if checked["vrefp_v"] <= checked["vrefn_v"]:
        raise ParameterError(f"{source}: vrefp_v is not above vrefn_v")
    return checked


def check_lags(checked, source):
    slopes = checked["lag_slope_v_per_ns"]
    if slopes.ndim != 1 or len(slopes) < 2:
        raise ParameterError(f"{source}: lag_slope_v_per_ns holds fewer than two slopes")
    for name in ("lag_rise_ps", "lag_fall_ps"):
        table = checked[name]
        if table.ndim == 1:
            table = np.tile(table, (SLICES, 1))
        if table.shape != (SLICES, len(slopes)):
            raise ParameterError(f"{source}: {name} is neither one lag a slope nor one row of them a slice")
        checked[name] = table
    if np.any(np.diff(checked["lag_slope_v_per_ns"]) <= 0):
        raise ParameterError(f"{source}: lag_slope_v_per_ns does not increase")


def has_lags(parameters):
    return "lag_slope_v_per_ns" in parameters


def lsb(parameters):
    return (parameters["vrefp_v"] - parameters["vrefn_v"]) / CODES


def offset_sigma_mv(parameters):
    return float(np.std(parameters["offsets_mv"], ddof=1))


def offset_mean_mv(parameters):
    return float(np.mean(parameters["offsets_mv"]))


# INSTANCES
def ladder_taps(parameters, segment_errors):
    """Tap k of a ladder whose segment j is (1 + e_j) times its nominal value."""
    segments = 1.0 + np.asarray(segment_errors)
    share = np.cumsum(segments, axis=-1)[..., :SLICES] / np.sum(segments, axis=-1, keepdims=True)
    return parameters["vrefn_v"] + (parameters["vrefp_v"] - parameters["vrefn_v"]) * share


def draw_transitions(parameters, rng, count):
    """Transitions of count instances: ladder tap k with segment mismatch plus the offset of slice k."""
    segment_errors = rng.normal(0.0, parameters["segment_sigma"], size=(count, SEGMENTS))
    offsets = rng.normal(offset_mean_mv(parameters), offset_sigma_mv(parameters), size=(count, SLICES))
    return ladder_taps(parameters, segment_errors) + 1e-3 * offsets


def measured_transitions(parameters):
    """Transitions of the one drawn instance that the block simulations measured."""
    return parameters["taps_v"] + 1e-3 * parameters["offsets_mv"]


# STATIC LINEARITY
def code_widths(transitions):
    """Width of codes 1 to 30, the codes that lie between two transitions."""
    return np.diff(transitions, axis=-1)


def missing_codes(transitions):
    return np.sum(code_widths(transitions) <= 0.0, axis=-1)


def endpoint_lsb(transitions):
    return (transitions[..., -1] - transitions[..., 0]) / (SLICES - 1)


def dnl(transitions):
    """DNL of codes 1 to 30 against the endpoint LSB."""
    return code_widths(transitions) / endpoint_lsb(transitions)[..., None] - 1.0


def inl(transitions):
    """INL of transitions 1 to 31 against the straight line through the first and the last."""
    step = endpoint_lsb(transitions)[..., None]
    line = transitions[..., :1] + step * np.arange(SLICES)
    return (transitions - line) / step


def yield_pct(transitions):
    return 100.0 * float(np.mean(missing_codes(transitions) == 0))


def dnl_half_lsb_pct(transitions):
    return 100.0 * float(np.mean(np.all(np.abs(dnl(transitions)) <= 0.5, axis=-1)))


# DYNAMIC CONVERSION
def preamp_lag_s(parameters, slope_v_per_s):
    """Lag of each slice's preamplifier output behind vin, from its rising or falling table by slope.

    The result has a row for each sample and a column for each slice. Slopes outside the
    table take its nearest end.
    """
    if not has_lags(parameters):
        raise ParameterError("the parameters hold no lag tables, so the model cannot convert a moving input")
    table = parameters["lag_slope_v_per_ns"]
    magnitude = np.clip(np.abs(np.asarray(slope_v_per_s, dtype=float)) * 1e-9, table[0], table[-1])
    rise = interpolate.interp1d(table, parameters["lag_rise_ps"], axis=-1)(magnitude).T
    fall = interpolate.interp1d(table, parameters["lag_fall_ps"], axis=-1)(magnitude).T
    return 1e-12 * np.where(np.asarray(slope_v_per_s)[:, None] >= 0.0, rise, fall)


def late_overdrive_v(parameters):
    """Overdrive below which the latch is still undecided when the encoder registers it.

    The decision time is t = intercept - tau ln(v / 1 V), so a latch is late when
    v < exp((intercept - budget) / tau).
    """
    exponent = (parameters["decision_intercept_ps"] - parameters["decision_budget_ps"]) / parameters["tau_ps"]
    return math.exp(min(exponent, 0.0))


def majority(thermometer):
    """Three-input majority over neighbours, with a 1 below slice 1 and a 0 above slice 31."""
    padded = np.concatenate(
        [np.ones(thermometer.shape[:-1] + (1,)), thermometer, np.zeros(thermometer.shape[:-1] + (1,))], axis=-1
    )
    return (padded[..., :-2] + padded[..., 1:-1] + padded[..., 2:] >= 2).astype(float)


def convert(parameters, transitions, times_s, signal, slope, rng):
    """Codes of one instance for inputs signal(t) sampled at times_s, with slope(t) in V/s.

    Each slice compares the input as its preamplifier delivers it, lagging by the rising or
    falling lag for the input's slope, against its transition, with the input-referred
    noise added. A slice left with less than the late overdrive resolves at random, and the
    majority filter and the count of ones bound its error to 1 LSB.
    """
    times_s = np.asarray(times_s, dtype=float)
    lag = preamp_lag_s(parameters, slope(times_s))
    seen = signal(times_s[:, None] - lag)
    noise = 1e-6 * parameters["noise_uv"] * rng.standard_normal((len(times_s), SLICES))
    overdrive = seen + noise - transitions[None, :]
    thermometer = (overdrive > 0.0).astype(float)
    late = np.abs(overdrive) < late_overdrive_v(parameters)
    thermometer[late] = rng.integers(0, 2, size=int(np.sum(late)))
    return np.sum(majority(thermometer), axis=-1).astype(int)


# SINE NEAR NYQUIST
def pole_gain(parameters, frequency):
    """Magnitude of the preamplifier's single pole at the input frequency."""
    return 1.0 / math.hypot(1.0, frequency / (1e6 * parameters["bandwidth_mhz"]))


def sine_record(parameters, amplitude_v=None, phase=0.0):
    """Sample times and the sine of the sine bench as the slices see it through the preamplifier pole.

    The pole shrinks the swing about the mid-scale and delays it. Its delay is part of the
    lag tables, so only the shrinking is applied here.
    """
    period = 1e-9 * parameters["period_ns"]
    frequency = CYCLES / (RECORD * period)
    centre = 0.5 * (parameters["vrefn_v"] + parameters["vrefp_v"])
    full_scale = 0.5 * (parameters["vrefp_v"] - parameters["vrefn_v"])
    amplitude = (full_scale if amplitude_v is None else amplitude_v) * pole_gain(parameters, frequency)
    times = period * np.arange(RECORD)

    def signal(moment):
        return centre + amplitude * np.sin(2 * np.pi * frequency * moment + phase)

    def slope(moment):
        return 2 * np.pi * frequency * amplitude * np.cos(2 * np.pi * frequency * moment + phase)

    return times, signal, slope, frequency


def sndr_db(codes, cycles=CYCLES):
    """Signal to noise and distortion of a coherent record, the tone in bin cycles."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if math.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record")
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    power[1 : (count + 1) // 2] *= 2
    signal = power[cycles]
    error = np.sum(power[1:]) - signal
    if signal <= 0 or error <= 0:
        raise ValueError("the record holds no tone or no error to measure")
    return 10 * math.log10(signal / error)


def instance_sndr_db(parameters, transitions, rng, phase=0.0):
    times, signal, slope, _ = sine_record(parameters, phase=phase)
    return sndr_db(convert(parameters, transitions, times, signal, slope, rng))


# RESULTS
def results(parameters, instances=2000, seed=1, sine_instances=50):
    rng = np.random.default_rng(seed)
    drawn = draw_transitions(parameters, rng, instances)
    measured = measured_transitions(parameters)
    figures = {
        "yield_pct": yield_pct(drawn),
        "dnl_half_lsb_pct": dnl_half_lsb_pct(drawn),
    }
    if has_lags(parameters):
        ideal = ladder_taps(parameters, np.zeros(SEGMENTS))
        sndr = [instance_sndr_db(parameters, row, rng) for row in drawn[:sine_instances]]
        figures["sndr_db"] = float(np.median(sndr))
        figures["sndr_ideal_ladder_db"] = instance_sndr_db(parameters, ideal, rng)
    figures.update({
        "worst_dnl_lsb": float(np.max(np.abs(dnl(drawn)))),
        "worst_inl_lsb": float(np.max(np.abs(inl(drawn)))),
        "measured_missing_codes": int(missing_codes(measured)),
        "measured_worst_dnl_lsb": float(np.max(np.abs(dnl(measured)))),
        "measured_worst_inl_lsb": float(np.max(np.abs(inl(measured)))),
    })
    return figures


def extracted(parameters):
    figures = {
        "offset_mean_mv": offset_mean_mv(parameters),
        "offset_sigma_mv": offset_sigma_mv(parameters),
        "segment_sigma": parameters["segment_sigma"],
        "noise_uv": parameters["noise_uv"],
        "tau_ps": parameters["tau_ps"],
        "late_overdrive_uv": 1e6 * late_overdrive_v(parameters),
        "bandwidth_mhz": parameters["bandwidth_mhz"],
    }
    if has_lags(parameters):
        figures["lag_rise_ps_at_full_slope"] = float(np.median(1e12 * preamp_lag_s(parameters, [FULL_SLOPE_V_PER_S])))
        figures["lag_fall_ps_at_full_slope"] = float(np.median(1e12 * preamp_lag_s(parameters, [-FULL_SLOPE_V_PER_S])))
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(description="Sesfla behavioural model")
    parser.add_argument("parameters", help="JSON file of parameters from the block simulations")
    parser.add_argument("--instances", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(arguments)
    try:
        parameters = read_parameters(options.parameters)
    except ParameterError as error:
        print(f"sesfla_model: {error}", file=sys.stderr)
        return 1
    for name, value in {**extracted(parameters), **results(parameters, options.instances, options.seed)}.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
