# ==============================================================================
# measure.py   filter figures from ngspice data
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# ==============================================================================
# Constants
# ==============================================================================

EDGE_RATIO_3DB    = 1.0884     # -3 dB frequency over the edge, ideal response
EDGE_RATIO_1DB    = 1.0421     # -1 dB frequency over the edge, ideal response
LOWEST_SHARE      = 0.01       # lowest AC point, share of fe
REJECTION_LOW     = 2.0        # rejection band, multiples of fe
REJECTION_HIGH    = 10.0
NOISE_START_HZ    = 1e4
PSR_RIPPLE_V      = 0.01
HARMONICS         = range(2, 10)
SETTLE_SHARE      = 0.1        # averaging windows of the step bench
POWERUP_BAND      = 0.1        # settling band after power-up, share of the bias
MIN_STEP_SHARE    = 1e-3       # least output step, share of step_a
MIN_ROWS          = 2
MIN_BAND_POINTS   = 3
MIN_RESAMPLE      = 4096
POINTS_PER_CYCLE  = 10         # raw points a period of the highest tone
RANGE_SLACK       = 1e-6       # relative, for sweep and window ends
PERIOD_SLACK      = 1e-6       # relative, for whole periods in a window
DB_FLOOR          = -300.0
TUNING_CODES      = 64
DAC_CODES         = 64
CODE_STEP_BAND    = 0.01       # settling band after a code step
FINAL_SHARE       = 0.05       # end of each interval that gives the final value
SETTLED_SHARE     = 1 / 3      # end of each interval that must lie inside the band
WIDTH_LEVELS      = 4

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER_PATTERN = re.compile(NUMBER)
META_LINE = re.compile(rf"\s*(\w+)\s*=\s*({NUMBER})(meg|mil|[tgkmunpf])?\s*", re.IGNORECASE)
SUMMARY_LINE = re.compile(r"\s*(\S+)\s*=\s*(\S+)\s*")

# SPICE reads M as milli, so 20M is 0.02 here exactly as in the deck.
SPICE_SCALE = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "mil": 25.4e-6,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}


class MeasureError(Exception):
    pass


# ==============================================================================
# Readers
# ==============================================================================

def read_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    return lines


def read_meta(path, keys):
    values = {}
    for number, line in read_lines(path):
        match = META_LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"{path}: line {number} is not 'key = number': {line.strip()!r}")

        key, mantissa, suffix = match.groups()
        if key in values:
            raise MeasureError(f"{path}: line {number} repeats key {key}")
        value = float(mantissa) * (SPICE_SCALE[suffix.lower()] if suffix else 1.0)
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} gives {key} an infinite value")
        values[key] = value

    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {key: values[key] for key in keys}


def read_table(path, names):
    """Read a wrdata file. A name given twice in a row is one complex vector."""
    lines = read_lines(path)
    header = [name.lower() for name in lines[0][1].split()]
    if NUMBER_PATTERN.fullmatch(header[0]):
        raise MeasureError(f"{path}: no header line of vector names")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        for field in fields:
            if not NUMBER_PATTERN.fullmatch(field):
                raise MeasureError(f"{path}: line {number} holds {field!r}, not a finite number")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a number out of range")
        rows.append(row)
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} needed")
    data = np.array(rows)

    # pair columns
    table = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in table:
            raise MeasureError(f"{path}: vector {name} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1

    # required vectors
    if header[0] != names[0]:
        raise MeasureError(f"{path}: scale is {header[0]}, expected {names[0]}")
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    if np.any(np.diff(table[names[0]]) <= 0):
        raise MeasureError(f"{path}: {names[0]} does not increase on every row")
    return table


# ==============================================================================
# Bands and windows
# ==============================================================================

def band(frequency, values, low, high, log=True):
    """Points strictly inside [low, high], with both ends interpolated."""
    if frequency[0] > low * (1 + RANGE_SLACK) or frequency[-1] < high * (1 - RANGE_SLACK):
        raise MeasureError(
            f"data spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
            f"{low:.6g} to {high:.6g} Hz needed")

    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < MIN_BAND_POINTS:
        raise MeasureError(
            f"{np.count_nonzero(inside)} points between {low:.6g} and {high:.6g} Hz, "
            f"at least {MIN_BAND_POINTS} needed")

    scale = np.log if log else np.asarray
    ends = np.interp(scale(np.array([low, high])), scale(frequency), values)
    return (np.concatenate(([low], frequency[inside], [high])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def relative_db(h):
    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise MeasureError("zero response at the lowest frequency")
    return 20 * np.log10(np.maximum(magnitude / magnitude[0], 10 ** (DB_FLOOR / 20)))


def check_lowest(frequency, fe_hz):
    if frequency[0] <= 0:
        raise MeasureError(f"lowest frequency {frequency[0]:.6g} Hz is not positive")
    if frequency[0] > LOWEST_SHARE * fe_hz:
        raise MeasureError(
            f"lowest frequency {frequency[0]:.6g} Hz is above {LOWEST_SHARE:g} of fe, {fe_hz:.6g} Hz")


def crossing_hz(frequency, gain, level):
    """First downward crossing of level, interpolated in log frequency."""
    falls = np.flatnonzero((gain[:-1] >= level) & (gain[1:] < level))
    if not falls.size:
        raise MeasureError(f"response never falls below {level:g} dB")

    index = falls[0]
    fraction = (level - gain[index]) / (gain[index + 1] - gain[index])
    low, high = np.log(frequency[index:index + 2])
    return float(np.exp(low + fraction * (high - low)))


def whole_number(value, what):
    count = round(value)
    if count < 1 or abs(value - count) > PERIOD_SLACK * count:
        raise MeasureError(f"{what} is {value:.9g}, not a whole number")
    return count


def window(time, values, start, stop):
    """Record points strictly inside [start, stop], with both ends interpolated."""
    span = stop - start
    if span <= 0:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] - RANGE_SLACK * span or stop > time[-1] + RANGE_SLACK * span:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is not inside the record, "
            f"{time[0]:.6g} to {time[-1]:.6g} s")

    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def trapezoid(x, y):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def window_mean(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    return trapezoid(times, samples) / (stop - start)


def uniform_samples(time, values, start, stop, top_cycles):
    """Resample a window to 2^k points, mean removed."""
    times, _ = window(time, values, start, stop)

    # Linear resampling of a sparse record attenuates the top tone (0.3 dB at ten points a period).
    raw = len(times) - 2
    if raw < POINTS_PER_CYCLE * top_cycles:
        raise MeasureError(
            f"{raw} points in the window {start:.6g} to {stop:.6g} s, "
            f"{POINTS_PER_CYCLE * top_cycles} needed for {top_cycles} periods of the highest tone")

    count = 2 ** math.ceil(math.log2(max(MIN_RESAMPLE, raw)))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    return samples - samples.mean()


def tone_amplitudes(samples, bins):
    spectrum = np.fft.rfft(samples)
    return 2 * np.abs(spectrum[list(bins)]) / len(samples)


# ==============================================================================
# Figures
# ==============================================================================

def dc_gain_db(frequency, h, fe_hz):
    check_lowest(frequency, fe_hz)
    return float(20 * np.log10(np.abs(h[0])))


def edge_err_pct(edge, fe_hz):
    return 100 * (edge / fe_hz - 1)


def ripple_db(frequency, gain, edge):
    _, passband = band(frequency, gain, frequency[0], edge)
    return float(passband.max() - passband.min())


def rejection_db(frequency, gain, fe_hz):
    _, stopband = band(frequency, gain, REJECTION_LOW * fe_hz, REJECTION_HIGH * fe_hz)
    return float(-stopband.max())


def noise_rms_a(frequency, density, fe_hz):
    points, power = band(frequency, density ** 2, NOISE_START_HZ, fe_hz, log=False)
    return math.sqrt(trapezoid(points, power))


def dynamic_range_db(noise_rms, ib_a):
    full_scale_rms = ib_a / 4 / math.sqrt(2)
    return 20 * math.log10(full_scale_rms / noise_rms)


def psr_margin_db(hs, hv, ib_a, vac_v):
    """Full-scale amplitude over the input-referred current of 10 mV on vdd, at each frequency."""
    for name, vector in (("hs", hs), ("hv", hv)):
        if np.any(vector == 0):
            raise MeasureError(f"{name} is zero at some frequency")

    leak = np.abs(hv) * (PSR_RIPPLE_V / vac_v) / np.abs(hs)
    return 20 * np.log10((ib_a / 4) / leak)


def psr_db(frequency, hs, hv, fe_hz, ib_a, vac_v):
    check_lowest(frequency, fe_hz)
    margin = psr_margin_db(hs, hv, ib_a, vac_v)
    _, passband = band(frequency, margin, frequency[0], fe_hz)
    return float(passband.min())


def thd_figures(time, iout, f0_hz, t_start_s, periods):
    cycles = whole_number(periods, "periods")
    samples = uniform_samples(time, iout, t_start_s, t_start_s + cycles / f0_hz,
                              cycles * HARMONICS[-1])
    fundamental, *harmonics = tone_amplitudes(samples, [cycles * order for order in (1, *HARMONICS)])
    thd = 100 * math.sqrt(sum(amplitude ** 2 for amplitude in harmonics)) / fundamental
    return thd, float(fundamental)


def selectivity_db(time, iout, f_pass_hz, f_stop_hz, a_pass_a, a_stop_a, t_start_s, t_stop_s):
    span = t_stop_s - t_start_s
    pass_cycles = whole_number(f_pass_hz * span, "count of f_pass periods in the window")
    stop_cycles = whole_number(f_stop_hz * span, "count of f_stop periods in the window")

    samples = uniform_samples(time, iout, t_start_s, t_stop_s, max(pass_cycles, stop_cycles))
    out_pass, out_stop = tone_amplitudes(samples, [pass_cycles, stop_cycles])
    return 20 * math.log10((out_pass / a_pass_a) / (out_stop / a_stop_a))


def settle_pct(time, iout, t_step_s, t_settle_s, step_a):
    start, end = time[0], time[-1]
    if not start < t_step_s < end:
        raise MeasureError(
            f"t_step_s {t_step_s:.6g} s is not inside the record, {start:.6g} to {end:.6g} s")
    if not t_step_s <= t_settle_s <= end:
        raise MeasureError(
            f"t_settle_s {t_settle_s:.6g} s is not between the step and the record end {end:.6g} s")

    # levels
    final = window_mean(time, iout, end - SETTLE_SHARE * (end - t_step_s), end)
    initial = window_mean(time, iout, t_step_s - SETTLE_SHARE * (t_step_s - start), t_step_s)
    output_step = final - initial
    if abs(output_step) < MIN_STEP_SHARE * abs(step_a):
        raise MeasureError(f"output step {output_step:.6g} A is below {MIN_STEP_SHARE:g} of step_a")

    settling = np.append(np.interp(t_settle_s, time, iout), iout[time > t_settle_s])
    return 100 * float(np.max(np.abs(settling - final))) / abs(output_step)


def powerup_figures(time, iout, t_ramp_s, t_end_s):
    """Peak over the settled bias, and when the output last leaves the band."""
    start, end = time[0], time[-1]
    if start > 0:
        raise MeasureError(f"the record starts at {start:.6g} s, after the ramp starts at 0")
    if not start < t_end_s <= end * (1 + RANGE_SLACK):
        raise MeasureError(
            f"t_end_s {t_end_s:.6g} s is not inside the record, {start:.6g} to {end:.6g} s")
    if not 0 < t_ramp_s < t_end_s:
        raise MeasureError(f"t_ramp_s {t_ramp_s:.6g} s is not between 0 and the end at {t_end_s:.6g} s")

    bias = window_mean(time, iout, t_end_s - SETTLE_SHARE * (t_end_s - start), t_end_s)
    if bias == 0:
        raise MeasureError("the output bias at the end is zero")

    # peak in the direction of the bias
    _, power_up = window(time, iout, start, t_end_s)
    peak_ratio = float(np.max(power_up / bias))

    # last exit from the band, interpolated
    times, samples = window(time, iout, t_ramp_s, t_end_s)
    excess = np.abs(samples - bias) - POWERUP_BAND * abs(bias)
    outside = np.flatnonzero(excess > 0)
    if not outside.size:
        return peak_ratio, 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError(
            f"the output is still outside {100 * POWERUP_BAND:g}% of its bias {bias:.6g} A at the end")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    leaves = times[last] + fraction * (times[last + 1] - times[last])
    return peak_ratio, 1e6 * (leaves - t_ramp_s)


def code_edge_hz(frequency, h, fe_hz):
    check_lowest(frequency, fe_hz)
    return crossing_hz(frequency, relative_db(h), -3.0) / EDGE_RATIO_3DB


def setting(value, what, highest):
    number = round(value)
    if number != value or not 0 <= number <= highest:
        raise MeasureError(f"{what} is {value:g}, not a whole number from 0 to {highest}")
    return number


def tuning_figures(edges, fe_hz, code, width):
    """Reach, steps and non-rising codes of the edge over the code, in percent of fe."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (TUNING_CODES,):
        raise MeasureError(f"{edges.size} edges, one for each of {TUNING_CODES} codes needed")
    steps = 100 * np.diff(edges) / fe_hz
    return {
        "trim_code":         setting(code, "the trimmed code", TUNING_CODES - 1),
        "trim_width":        setting(width, "the trimmed width", WIDTH_LEVELS - 1),
        "trim_edge_err_pct": edge_err_pct(edges[round(code)], fe_hz),
        "reach_low_pct":     100 * edges[0] / fe_hz,
        "reach_high_pct":    100 * edges[-1] / fe_hz,
        "step_min_pct":      float(steps.min()),
        "step_max_pct":      float(steps.max()),
        "codes_not_rising":  int(np.count_nonzero(steps <= 0)),
    }


def worst_signed(values):
    """The value furthest from zero, with its sign; the first of equal ones."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def dac_figures(codes, currents):
    """Worst differential and integral nonlinearity over every code, in mean steps."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.shape != (DAC_CODES,) or not np.array_equal(codes, np.arange(DAC_CODES)):
        raise MeasureError(f"codes are not 0 to {DAC_CODES - 1} in order, one each")
    step = (currents[-1] - currents[0]) / (DAC_CODES - 1)
    if not step > 0:
        raise MeasureError(f"the output does not rise from code 0 to code {DAC_CODES - 1}")
    dnl = np.diff(currents) / step - 1
    inl = (currents - currents[0]) / step - np.arange(DAC_CODES)
    return {
        "dnl_lsb": worst_signed(dnl),
        "inl_lsb": worst_signed(inl),
        "step_ua": 1e6 * step,
    }


def last_outside_s(time, values, start, stop, band):
    """Time after start at which the values last lie outside band of their final
    value, the mean over the interval's last FINAL_SHARE."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start:.6g} to {stop:.6g} s is not inside the record")
    final = window_mean(time, values, stop - FINAL_SHARE * (stop - start), stop)
    times, inside = window(time, values, start, stop)
    outside = np.nonzero(np.abs(inside - final) > band(final))[0]
    if outside.size == 0:
        return 0.0, final
    settle = times[outside[-1] + 1] - start if outside[-1] + 1 < times.size else stop - start
    if settle > (1 - SETTLED_SHARE) * (stop - start):
        raise MeasureError(f"the signal has not settled within {1 - SETTLED_SHARE:.3g} of {start:.6g} to {stop:.6g} s")
    return settle, final


# Lines that carry the bias at each range setting. vbps and vbpcs sit at vdd
# at the 2 MHz setting.
BIAS_LINES = {0: ("vbp", "vbpc", "vbnc"), 1: ("vbp", "vbps", "vbpc", "vbpcs", "vbnc")}


def code_step_figures(time, iout, lines, range_bit, t_down_s, t_up_s, t_end_s):
    """Settling of the output bias within 1% of its value, and of each bias line
    within 1% of its step, after the step down and after the step back up."""
    if not 0 < t_down_s < t_up_s < t_end_s:
        raise MeasureError("the steps are not in the order down, up, end")
    if range_bit not in BIAS_LINES:
        raise MeasureError(f"range_bit {range_bit:g} is neither 0 nor 1")
    missing = [line for line in BIAS_LINES[range_bit] if line not in lines]
    if missing:
        raise MeasureError(f"no record of {', '.join(missing)}")

    figures = {}
    finals = []
    for name, previous, start, stop in (("down", 0.0, t_down_s, t_up_s), ("up", t_down_s, t_up_s, t_end_s)):
        settle, final = last_outside_s(time, iout, start, stop, lambda value: CODE_STEP_BAND * abs(value))
        figures[f"settle_{name}_us"] = 1e6 * settle
        finals.append(final)
        for line in BIAS_LINES[range_bit]:
            values = lines[line]
            before = window_mean(time, values, start - FINAL_SHARE * (start - previous), start)
            after = window_mean(time, values, stop - FINAL_SHARE * (stop - start), stop)
            band = CODE_STEP_BAND * abs(after - before)
            try:
                line_settle, _ = last_outside_s(time, values, start, stop, lambda value: band)
            except MeasureError as error:
                raise MeasureError(f"{line}: {error}") from None
            figures[f"{line}_settle_{name}_us"] = 1e6 * line_settle

    figures["settle_us"] = max(figures["settle_down_us"], figures["settle_up_us"])
    for line in BIAS_LINES[range_bit]:
        figures[f"{line}_settle_us"] = max(figures[f"{line}_settle_down_us"], figures[f"{line}_settle_up_us"])
    figures["lines_settle_us"] = max(figures[f"{line}_settle_us"] for line in BIAS_LINES[range_bit])
    figures["iout_step_ratio"] = finals[0] / finals[1]
    return figures


def power_mw(time, ivdd, vdd_v, t_start_s):
    if not time[0] <= t_start_s < time[-1]:
        raise MeasureError(
            f"t_start_s {t_start_s:.6g} s is not inside the record, {time[0]:.6g} to {time[-1]:.6g} s")
    return 1e3 * vdd_v * window_mean(time, np.abs(ivdd), t_start_s, time[-1])


# ==============================================================================
# Benches
# ==============================================================================

def ac_bench(table, meta):
    frequency, h, fe = table["frequency"], table["h"], meta["fe_hz"]
    dc_gain = dc_gain_db(frequency, h, fe)
    gain = relative_db(h)

    f3db = crossing_hz(frequency, gain, -3.0)
    f1db = crossing_hz(frequency, gain, -1.0)
    edge = f3db / EDGE_RATIO_3DB
    return {
        "edge_err_pct":     edge_err_pct(edge, fe),
        "edge_1db_err_pct": edge_err_pct(f1db / EDGE_RATIO_1DB, fe),
        "f3db_hz":          f3db,
        "ripple_db":        ripple_db(frequency, gain, edge),
        "rej_db":           rejection_db(frequency, gain, fe),
        "dc_gain_db":       dc_gain,
    }


def noise_bench(table, meta):
    noise = noise_rms_a(table["frequency"], table["inoise_spectrum"], meta["fe_hz"])
    return {"dr_db": dynamic_range_db(noise, meta["ib_a"]), "noise_rms_a": noise}


def psr_bench(table, meta):
    return {"psr_db": psr_db(table["frequency"], table["hs"], table["hv"], **meta)}


def thd_bench(table, meta):
    thd, fundamental = thd_figures(table["time"], table["iout"], **meta)
    return {"thd_pct": thd, "fund_a": fundamental}


def function_bench(table, meta):
    return {"sel_db": selectivity_db(table["time"], table["iout"], **meta)}


def step_bench(table, meta):
    return {"settle_pct": settle_pct(table["time"], table["iout"], **meta)}


def powerup_bench(table, meta):
    peak_ratio, settle_us = powerup_figures(table["time"], table["iout"], meta["t_ramp_s"], meta["t_end_s"])
    return {"powerup_peak_ratio": peak_ratio, "powerup_settle_us": settle_us}


def tuning_bench(table, meta):
    edges = []
    for code in range(TUNING_CODES):
        try:
            edges.append(code_edge_hz(table["frequency"], table[f"h{code}"], meta["fe_hz"]))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    return tuning_figures(edges, meta["fe_hz"], meta["code"], meta["width"])


def power_bench(table, meta):
    return {"power_mw": power_mw(table["time"], table["ivdd"], **meta)}


def code_step_bench(table, meta):
    lines = {line: table[line] for line in BIAS_LINES[1]}
    return code_step_figures(table["time"], table["iout"], lines, **meta)


def dac_bench(table, meta):
    return dac_figures(table["code"], table["itune"])


# Sinks on each node: (source block, device, controlling voltage, kind). A
# plain copy draws (G + j w cdg) v_gate, cdg being the drain's charge
# transcapacitance, which a long copy makes large enough to matter at the
# edge. A divided output is a common-gate fan device,
# which draws -(gm + gmb) v(kd) from its drain, kd being the fan's common
# source.
NODE_INPUTS = {
    "s1": [("int1", "o1", "vin", "copy"), ("s3", "f1", "vkd3", "fan")],
    "s3": [("int3", "o1", "vn3", "copy"), ("s1", "f1", "vkd1", "fan"), ("s5", "f1", "vkd5", "fan")],
    "s5": [("int5", "o1", "vn5", "copy"), ("s3", "f3", "vkd3", "fan")],
    "n2": [("s1", "o1", "vs1", "copy"), ("s3", "o1", "vs3", "copy")],
    "n3": [("int2", "o2", "vn2", "copy"), ("int4", "o1", "vn4", "copy")],
    "n4": [("s3", "o2", "vs3", "copy"), ("s5", "o1", "vs5", "copy")],
}
SPLITTERS = ("s1", "s3", "s5")
LOSSLESS = ("n2", "n3", "n4")

# Finger groups of each divider fan, and the group that feeds each divided
# output. S1's and S5's other k outputs drain at their rest node.
FAN_GROUPS = {
    **{block: ("mf1", "mf2", "mf3", "mf4", "mfr") for block in ("s1", "s3", "s5")},
    **{block: ("mf1", "mfr") for block in ("int2", "int3", "int4")},
}
DIVIDED_OUTPUTS = {
    "s1_k1":     ("s1", "mf1"),
    "s3_k1":     ("s3", "mf1"),
    "s3_k2":     ("s3", "mf2"),
    "s3_k3":     ("s3", "mf3"),
    "s3_k4":     ("s3", "mf4"),
    "s5_k1":     ("s5", "mf1"),
    "int2_loss": ("int2", "mf1"),
    "int3_loss": ("int3", "mf1"),
    "int4_loss": ("int4", "mf1"),
}


def block_units(meta, block):
    """Always-on units that a copy of the block has on; splitters keep their range units."""
    return meta["splitter_units" if block in SPLITTERS else "units"]


def copy_gm(meta, block, copy):
    """Transconductance of a whole copy, as always-on units each degenerated by its switch."""
    unit, body = meta[f"gm_{block}_{copy}"], meta[f"gmb_{block}_{copy}"]
    switch = meta[f"gsw_{block}_{copy}"]
    if unit <= 0 or switch <= 0 or body < 0:
        raise MeasureError(f"gm, gmb or switch conductance of {block} {copy} is out of range")
    return block_units(meta, block) * unit / (1 + (unit + body) / switch)


def sink_current(table, meta, block, device, voltage, kind):
    """Small-signal current that one sink draws out of its drain node."""
    if kind == "copy":
        omega = 2 * np.pi * table["frequency"]
        transcapacitance = block_units(meta, block) * meta[f"cdg_{block}_{device}"]
        return (copy_gm(meta, block, device) + 1j * omega * transcapacitance) * table[voltage]
    fan, body = meta[f"gm_{block}_{device}"], meta[f"gmb_{block}_{device}"]
    if fan <= 0 or body < 0:
        raise MeasureError(f"gm or gmb of {block} {device} is out of range")
    return -(fan + body) * table[voltage]


def node_admittance(table, meta, node):
    """Y of a node from its KCL: the sinks draw sum(G v_gate) out of it."""
    current_in = -sum(sink_current(table, meta, *sink) for sink in NODE_INPUTS[node])
    return current_in / table["v" + node]


def divided_ratios(meta):
    """Each divided output's share of its fan's current against its share of
    the fan's fingers, in percent, and the largest of them in magnitude."""
    figures = {}
    for name, (block, output) in DIVIDED_OUTPUTS.items():
        currents = {group: meta[f"id_{block}_{group}"] for group in FAN_GROUPS[block]}
        counts = {group: meta[f"m_{block}_{group}"] for group in FAN_GROUPS[block]}
        for group in FAN_GROUPS[block]:
            if not currents[group] > 0:
                raise MeasureError(f"fan group {group} of {block} carries {currents[group]:g} A")
            if counts[group] < 1 or counts[group] != round(counts[group]):
                raise MeasureError(f"fan group {group} of {block} has {counts[group]:g} fingers")
        share = currents[output] / sum(currents.values())
        design = counts[output] / sum(counts.values())
        figures[f"ratio_err_{name}_pct"] = (share / design - 1) * 100
    figures["ratio_err_max_pct"] = max(abs(value) for value in figures.values())
    return figures


def blocks_bench(table, meta):
    """Splitter poles and lossless Q, each the median over the passband sweep,
    and the divided ratios at the operating point."""
    frequency, fe = table["frequency"], meta["fe_hz"]
    if frequency.size < 5 or frequency[-1] > fe * (1 + 1e-6) or frequency[0] < fe / 10:
        raise MeasureError(f"the sweep must hold 5 points or more between fe/10 and fe ({fe:g} Hz)")
    omega = 2 * np.pi * frequency

    figures = {}
    for node in SPLITTERS:
        admittance = node_admittance(table, meta, node)
        capacitance = admittance.imag / omega
        if np.any(capacitance <= 0) or np.any(admittance.real <= 0):
            raise MeasureError(f"node {node} has no positive conductance and capacitance")
        figures[f"pole_{node}_x_edge"] = float(np.median(admittance.real / (2 * np.pi * capacitance))) / fe
        figures[f"cap_{node}_ff"] = float(np.median(capacitance)) * 1e15
    for node in LOSSLESS:
        admittance = node_admittance(table, meta, node)
        if np.any(admittance.real <= 0):
            raise MeasureError(f"node {node} has no loss: Re(Y) down to {admittance.real.min():g} S")
        capacitance = admittance.imag / omega
        figures[f"q_{node}"] = float(np.median(2 * np.pi * fe * capacitance / admittance.real))
    return figures | divided_ratios(meta)


# ==============================================================================
# Noise shares
# ==============================================================================

# ngspice names a device's integrated input noise inoise_total.NAME or
# inoise_total_NAME, and each of its sources NAME.SOURCE or NAME_SOURCE, all
# in A rms. NAME is m.xdut.xcore.xint1.xmo1a.msky130_fd_pr__nfet_01v8_lvt for
# a device inside subcircuits, or the bare instance at the top level.
NOISE_TOTAL    = "inoise_total"
FLICKER_SOURCE = "1overf"
SUM_SLACK      = 1e-3          # relative, device sum against ngspice's total
CORE_BLOCKS    = ("int1", "int2", "int3", "int4", "int5", "s1", "s3", "s5")
FILTER_GROUPS  = CORE_BLOCKS + ("output", "dac", "bias")
DEVICE_PATH    = re.compile(r"[a-z]\.(.+)")
BENCH_PARTS = {
    "rgm":    "source",
    "xload":  "load",
    "rref":   "reference",
    "rrange": "controls",
    "rwidth1": "controls",
    "rwidth0": "controls",
    **{f"rcode{bit}": "controls" for bit in range(6)},
    **{f"xib{part}": "sense" for part in ("s", "sw", "q", "qw", "m", "w3")},
    **{f"xh{node}": "sense" for node in ("iin", "n2", "n3", "n4", "n5", "s1", "s3", "s5", "out")},
}


def read_noise_summary(path):
    """Total and per-device integrated noise, A rms, from 'print all' of the noise summary plot."""
    total, entries = None, {}
    for number, line in read_lines(path):
        match = SUMMARY_LINE.fullmatch(line)
        if not match or not NUMBER_PATTERN.fullmatch(match.group(2)):
            raise MeasureError(f"{path}: line {number} is not 'name = number': {line.strip()!r}")
        name, value = match.group(1).lower(), float(match.group(2))
        if not name.startswith(NOISE_TOTAL):
            continue
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: line {number} gives {name} a noise of {value:g}")

        rest = name[len(NOISE_TOTAL):]
        if not rest:
            total = value
        elif rest[0] in "._" and len(rest) > 1:
            entries[rest[1:]] = value
        else:
            raise MeasureError(f"{path}: line {number} names no device: {name}")

    if total is None:
        raise MeasureError(f"{path}: no {NOISE_TOTAL}")
    if not entries:
        raise MeasureError(f"{path}: no device contributions; run noise with pts_per_summary")

    # a device is an entry that no shorter entry owns as one of its sources
    def owner(name):
        for end in range(len(name) - 1, 0, -1):
            if name[end] in "._" and name[:end] in entries:
                return name[:end]
        return None

    devices, flicker = {}, {}
    for name, value in entries.items():
        parent = owner(name)
        if parent is None:
            devices[name] = value
        elif name[len(parent) + 1:] == FLICKER_SOURCE:
            flicker[parent] = value

    power = sum(value ** 2 for value in devices.values())
    if abs(power - total ** 2) > SUM_SLACK * total ** 2:
        raise MeasureError(
            f"{path}: device contributions add to {math.sqrt(power):.6g} A rms, "
            f"{NOISE_TOTAL} is {total:.6g} A rms")
    return devices, flicker


def noise_group(device):
    """Filter block or bench part that a device belongs to, from its instance path."""
    match = DEVICE_PATH.fullmatch(device)
    path = match.group(1).split(".") if match else [device]

    if path[0] in BENCH_PARTS:
        return "bench_" + BENCH_PARTS[path[0]]
    if path[0] == "xdut" and len(path) > 2:
        if path[1] == "xcore":
            block = path[2][1:] if path[2].startswith("x") and len(path) > 3 else None
            return block if block in CORE_BLOCKS else "output"
        if path[1] in ("xdac", "xbias"):
            return path[1][1:]
    raise MeasureError(f"device {device} belongs to no block of the filter and no bench part")


def noise_shares(devices, flicker):
    """Each block's share of the filter's integrated input noise power, in percent."""
    power = {}
    flicker_power = 0.0
    for device, value in devices.items():
        group = noise_group(device)
        power[group] = power.get(group, 0.0) + value ** 2
        if not group.startswith("bench_"):
            flicker_power += flicker.get(device, 0.0) ** 2

    missing = [group for group in FILTER_GROUPS if group not in power]
    if missing:
        raise MeasureError(f"no device found in {', '.join(missing)}")
    filter_power = sum(power[group] for group in FILTER_GROUPS)
    if filter_power <= 0:
        raise MeasureError("the filter's devices give no noise")

    figures = {f"noise_share_{group}_pct": 100 * power[group] / filter_power for group in FILTER_GROUPS}
    figures["noise_share_sum_pct"] = sum(figures.values())
    figures["noise_flicker_pct"] = 100 * flicker_power / filter_power
    for part in sorted(set(BENCH_PARTS.values())):
        figures[f"noise_bench_{part}_pct"] = 100 * power.get("bench_" + part, 0.0) / filter_power
    figures["noise_filter_rms_a"] = math.sqrt(filter_power)
    return figures


BLOCK_META = ("fe_hz", "units", "splitter_units") + tuple(sorted(
    {f"gm_{block}_{device}" for inputs in NODE_INPUTS.values() for block, device, _, _ in inputs}
    | {f"gmb_{block}_{device}" for inputs in NODE_INPUTS.values() for block, device, _, _ in inputs}
    | {f"{name}_{block}_{device}" for inputs in NODE_INPUTS.values() for block, device, _, kind in inputs
       if kind == "copy" for name in ("gsw", "cdg")}
    | {f"{name}_{block}_{group}" for block, groups in FAN_GROUPS.items() for group in groups for name in ("id", "m")}))

TUNING_NAMES = ("frequency",) + tuple(f"h{code}" for code in range(TUNING_CODES))

BENCHES = {
    "ac":       (ac_bench,       ("frequency", "h"),               ("fe_hz",)),
    "noise":    (noise_bench,    ("frequency", "inoise_spectrum"), ("fe_hz", "ib_a")),
    "psr":      (psr_bench,      ("frequency", "hs", "hv"),        ("fe_hz", "ib_a", "vac_v")),
    "thd":      (thd_bench,      ("time", "iout"),                 ("f0_hz", "t_start_s", "periods")),
    "function": (function_bench, ("time", "iout"),
                 ("f_pass_hz", "f_stop_hz", "a_pass_a", "a_stop_a", "t_start_s", "t_stop_s")),
    "step":     (step_bench,     ("time", "iout"),                 ("t_step_s", "t_settle_s", "step_a")),
    "powerup":  (powerup_bench,  ("time", "iout"),                 ("t_ramp_s", "t_end_s")),
    "power":    (power_bench,    ("time", "ivdd"),                 ("vdd_v", "t_start_s")),
    "tuning":   (tuning_bench,   TUNING_NAMES,                     ("fe_hz", "code", "width")),
    "dac":      (dac_bench,      ("code", "itune"),                ()),
    "code_step": (code_step_bench, ("time", "iout") + BIAS_LINES[1],
                  ("range_bit", "t_down_s", "t_up_s", "t_end_s")),
    "blocks":   (blocks_bench,   ("frequency", "vin", "vn2", "vn3", "vn4", "vn5", "vs1", "vs3", "vs5",
                                  "vkd1", "vkd3", "vkd5"), BLOCK_META),
}


# benches that also leave ngspice's per-device noise summary
SUMMARIES = {"blocks": "noise_summary.txt"}


def measure(bench, folder):
    figures_of, names, keys = BENCHES[bench]
    folder = Path(folder)
    meta = read_meta(folder / "meta.txt", keys) if keys else {}
    data_path = folder / f"{bench}.txt"
    table = read_table(data_path, names)

    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            figures = figures_of(table, meta)
    except (MeasureError, ArithmeticError, ValueError) as error:
        raise MeasureError(f"{data_path}: {error}") from None

    if bench in SUMMARIES:
        summary_path = folder / SUMMARIES[bench]
        devices, flicker = read_noise_summary(summary_path)
        try:
            figures |= noise_shares(devices, flicker)
        except MeasureError as error:
            raise MeasureError(f"{summary_path}: {error}") from None

    unfinished = [name for name, value in figures.items() if not math.isfinite(value)]
    if unfinished:
        raise MeasureError(f"{data_path}: {', '.join(unfinished)} not finite")
    return figures


# ==============================================================================
# Command line
# ==============================================================================

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m hagladder.measure",
                    description="Print the figures of one bench run as 'name = number'.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")

    try:
        args = parser.parse_args(argv)
        if not args.dir:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        figures = measure(args.bench, args.dir)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
