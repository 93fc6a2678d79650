"""Bench figures of flushrail, computed from the tables and values that each deck writes."""

import cmath
import math
import os
import pathlib
import re
import sys

import numpy

BAND = 5e-3  # settling band, V
# Codes 0 and 31 move the offset 16.5 steps of at most 1.2 mV (fast_hot) from mid-code, 20 mV,
# and the systematic offset adds little, so a column further than this from VIN stopped short.
REACH = 25e-3
LEAD = 0.9  # share of the step that a settling record must start away from its end
TAIL = 0.3  # share of a settling window at its end that must hold still
DRIFT = 0.2  # movement allowed over that tail, as a share of the band

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# READING

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: a value that is not finite")
        rows.append(row)
    columns = {}
    for index, name in enumerate(names):
        column = [row[index] for row in rows]
        # complex AC vectors come as a real and an imaginary column under one name
        if name in columns:
            columns[name] = [complex(real, imag) for real, imag in zip(columns[name], column)]
        else:
            columns[name] = column
    return columns


def read_values(path):
    """The 'name = number' lines of a run log; the last one of each name counts.

    ngspice prefixes the plot (const.vdddc) when one print names vectors of several plots.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE_LINE.match(line)
        if match:
            try:
                values[match.group(1).rsplit(".", 1)[-1]] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("missing values: " + ", ".join(missing))
    # a failed meas prints nan, and inf comes from a division by a zero reading
    broken = [name for name in names if not math.isfinite(values[name])]
    if broken:
        raise MeasureError("values that are not finite: " + ", ".join(broken))
    return [values[name] for name in names]


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


# WAVEFORMS

def check_span(time, start, end):
    if not time or start >= end or start < time[0] or end > time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the record")


def sample(time, value, at):
    """Linear interpolation of value at one time."""
    if not time or not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} s lies outside the record")
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return value[-1]


def window_mean(time, value, start, end):
    """Time average between start and end, by the trapezoid rule."""
    check_span(time, start, end)
    area = 0.0
    previous_t, previous_v = start, sample(time, value, start)
    for t, v in zip(time, value):
        if start < t < end:
            area += 0.5 * (v + previous_v) * (t - previous_t)
            previous_t, previous_v = t, v
    area += 0.5 * (sample(time, value, end) + previous_v) * (end - previous_t)
    return area / (end - start)


def window_extremes(time, value, start, end):
    """Lowest and highest value between start and end, the ends included."""
    check_span(time, start, end)
    inside = [v for t, v in zip(time, value) if start < t < end]
    inside += [sample(time, value, start), sample(time, value, end)]
    return min(inside), max(inside)


def last_outside(time, value, start, end, level, band=BAND):
    """Time from start until value last leaves level +- band before end."""
    check_span(time, start, end)
    last = start
    for index, (t, v) in enumerate(zip(time, value)):
        if start <= t <= end and abs(v - level) > band:
            # the crossing back into the band lies between this point and the next
            if index + 1 < len(time):
                t1, v1 = time[index + 1], value[index + 1]
                edge = level + math.copysign(band, v - level)
                last = t if v1 == v else t + (t1 - t) * (edge - v) / (v1 - v)
                last = min(max(last, t), t1)
            else:
                last = t
    return last - start


def settle_time(time, value, start, end, driven_from, driven_to, band=BAND, reach=REACH):
    """Settling of a step driven from one level to another, into the band about its own end.

    The band is taken about the level that the record ends at, because the offset at the trim
    code moves it, but that level must lie within the trim's reach of the driven level, and the
    record must start most of the step away from it.
    """
    check_span(time, start, end)
    step = driven_to - driven_from
    if abs(step) <= 2 * band:
        raise MeasureError(f"a step of {1e3 * step:.3g} mV lies within the band")
    final = sample(time, value, end)
    if abs(final - driven_to) > reach:
        raise MeasureError(f"the record ends {1e3 * (final - driven_to):+.1f} mV from the driven "
                           f"level {driven_to:g} V, beyond the trim's reach of {1e3 * reach:g} mV")
    travel = sample(time, value, start) - final
    if travel * step > 0 or abs(travel) < LEAD * abs(step):
        raise MeasureError(f"the record moves {1e3 * -travel:+.1f} mV in a window driven "
                           f"{1e3 * step:+.1f} mV: it does not start at the step")

    # A column still creeping at the window's end has no level of its own to settle into, and
    # a band taken about where it happens to stop would pass it early.
    low, high = window_extremes(time, value, end - TAIL * (end - start), end)
    if high - low > DRIFT * band:
        raise MeasureError(f"the record still moves {1e3 * (high - low):.3g} mV over the last "
                           f"{100 * TAIL:g}% of its window, more than {1e3 * DRIFT * band:.3g} mV "
                           f"({100 * DRIFT:g}% of the band)")
    return last_outside(time, value, start, end, final, band)


def spectrum(time, value, frequency, points_per_period=512):
    """Peak amplitude of each bin over the whole periods at the end of the record.

    The record is resampled onto an even grid first, since ngspice's time steps are not even.
    Bin k lies at k / periods times the fundamental.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    periods = math.floor((time[-1] - time[0]) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("the record holds less than one period")
    start = time[-1] - periods / frequency
    points = points_per_period * periods
    grid = start + numpy.arange(points) * (time[-1] - start) / points
    amplitude = 2 * numpy.abs(numpy.fft.rfft(numpy.interp(grid, time, value))) / points
    amplitude[0] /= 2
    return periods, amplitude


def harmonic_amplitudes(time, value, frequency, count=9):
    """Peak amplitudes of harmonics 1 to count."""
    periods, amplitude = spectrum(time, value, frequency, points_per_period=max(64 * count, 512))
    return [float(amplitude[harmonic * periods]) for harmonic in range(1, count + 1)]


def thd_dbc(amplitudes):
    fundamental, *harmonics = amplitudes
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(a * a for a in harmonics)
    return 10 * math.log10(max(power, 1e-30) / fundamental ** 2)


# LOOPS

def unwrapped_phase(loop):
    phase = [cmath.phase(loop[0])]
    for previous, current in zip(loop, loop[1:]):
        step = cmath.phase(current) - cmath.phase(previous)
        phase.append(phase[-1] + step - 2 * math.pi * round(step / (2 * math.pi)))
    return phase


def injected_loop(table):
    """Loop gain -v(fbb)/v(inn) of a loop broken at INN by series voltage injection alone."""
    return [-fb / inn for fb, inn in zip(table["v(fbb)"], table["v(inn)"])]


def double_injected_loop(voltage, current):
    """Loop gain from voltage and current injection at one break (Middlebrook).

    voltage holds v(fbb) and v(inn) with Vinj driven; current holds i(vinj) with Iinj driving fbb.
    """
    if voltage["frequency"] != current["frequency"]:
        raise MeasureError("the voltage and current injections were swept over different points")
    loop = []
    for t_v, i_vinj in zip(injected_loop(voltage), current["i(vinj)"]):
        if i_vinj == 0:
            raise MeasureError("no current through the break")
        # i(vinj) flows from INN back to fbb, so the current into INN is its negative
        t_i = -1 / i_vinj - 1
        if t_v + t_i + 2 == 0:
            raise MeasureError("the two injections cancel: a current of the wrong sign")
        loop.append((t_v * t_i - 1) / (t_v + t_i + 2))
    return loop


def unity_crossing(loop):
    """Index just past the first fall of |T| through 1, and the share of the step before it."""
    for index in range(1, len(loop)):
        g0, g1 = math.log(abs(loop[index - 1])), math.log(abs(loop[index]))
        if g0 >= 0 > g1:
            return index, g0 / (g0 - g1)
    raise MeasureError("the loop gain never falls through 1")


def check_sign(frequency, loop):
    """Refuse a loop gain that is not positive at the lowest frequency.

    The phase is unwrapped from its value there, so an inverted loop starts at +180 degrees and
    its margins read 180 degrees and tens of dB too high.
    """
    if not loop:
        raise MeasureError("an empty loop gain")
    if not loop[0].real > 0:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is not positive "
                           f"({complex(loop[0]):.4g}): a loop of the wrong sign")


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first unity crossing of a loop gain T(f)."""
    check_sign(frequency, loop)
    phase = unwrapped_phase(loop)
    index, share = unity_crossing(loop)
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + math.degrees(crossing)


def gain_margin(frequency, loop):
    """Gain margin in dB where the phase of T(f) first reaches -180 degrees above unity gain."""
    check_sign(frequency, loop)
    phase = unwrapped_phase(loop)
    start, _ = unity_crossing(loop)
    for index in range(start, len(loop)):
        p0, p1 = phase[index - 1], phase[index]
        if p0 > -math.pi >= p1:
            share = (p0 + math.pi) / (p0 - p1)
            g0, g1 = math.log10(abs(loop[index - 1])), math.log10(abs(loop[index]))
            return -20 * (g0 + share * (g1 - g0))
    raise MeasureError(f"the phase never reaches -180 degrees below {frequency[-1]:.3g} Hz")


def lowest(cases):
    """The case with the lowest figure, from (name, figure) pairs."""
    cases = list(cases)
    if not cases:
        raise MeasureError("no cases")
    return min(cases, key=lambda case: case[1])


def highest(cases):
    cases = list(cases)
    if not cases:
        raise MeasureError("no cases")
    return max(cases, key=lambda case: case[1])


# BENCHES

SETTLE_CODES = (16, 0, 31)
GATE_CODE = 0  # the code at which the top booster's gate falls furthest on a rising step


def settle(folder):
    values = read_values(folder / "run.log")
    low, high = need(values, "level_low", "level_high")
    figures = {}
    cases = {"fast": [], "lp": []}
    for code in SETTLE_CODES:
        table = read_table(folder / f"column_{code}.txt")
        time, column_v = table["time"], column(table, "v(col)")
        for edge in ("up", "down"):
            for speed in ("fast", "lp"):
                name = f"{edge}_{speed}"
                start, end = need(values, name + "_start", name + "_end")
                levels = (low, high) if edge == "up" else (high, low)
                figure = 1e6 * settle_time(time, column_v, start, end, *levels)
                figures[f"{name}_{code}_us"] = figure
                cases[speed].append((name, figure))
        if code == GATE_CODE:
            figures.update(gate_lows(table, values))
    figures["fast_us"] = highest(cases["fast"])[1]
    figures["lp_us"] = highest(cases["lp"])[1]
    return figures


def gate_lows(table, values):
    """Lowest level of the top booster's gate (gbp) over each rising step."""
    gate = column(table, "v(xdut.xchan.xota.gbp)")
    figures = {}
    for speed in ("fast", "lp"):
        start, end = need(values, f"up_{speed}_start", f"up_{speed}_end")
        figures[f"gbp_up_{speed}_v"] = window_extremes(table["time"], gate, start, end)[0]
    figures["gbp_min_v"] = min(figures.values())
    return figures


def thd(folder):
    table = read_table(folder / "column.txt")
    (frequency,) = need(read_values(folder / "run.log"), "tone_hz")
    amplitudes = harmonic_amplitudes(table["time"], table["v(col)"], frequency)
    return {"fundamental_vpk": amplitudes[0], "thd_dbc": thd_dbc(amplitudes)}


def iq(folder):
    table = read_table(folder / "supply.txt")
    values = read_values(folder / "run.log")
    figures = {}
    for name in ("fast", "lp"):
        start, end = need(values, name + "_start", name + "_end")
        # the VDD source's current is negative when it delivers
        figures[name + "_ua"] = -1e6 * window_mean(table["time"], table["i(vdd)"], start, end)
    return figures


def gain(folder):
    cases = []
    for path in sorted(folder.glob("gain_*.txt")):
        table = read_table(path)
        loop = injected_loop(table)[0]
        if loop.real <= 0:
            raise MeasureError(f"{path.name}: the loop gain at 1 Hz is not positive ({loop:.4g})")
        cases.append((path.stem, 20 * math.log10(abs(loop))))
    if len(cases) != 10:
        raise MeasureError(f"{len(cases)} gain tables, expected 10")
    figures = dict(cases)
    figures["min_db"] = lowest(cases)[1]
    return figures


def supply_rejection(table):
    """Lowest rejection from VDD to the column over the sweep, in dB, with VDD driven by 1."""
    return min(-20 * math.log10(abs(out)) for out in table["v(out)"])


def stability(folder, expected=18, supply=True):
    margins, gains = [], []
    for path in sorted(folder.glob("loop_*.txt")):
        case = path.stem[len("loop_"):]
        voltage, current = read_table(path), read_table(folder / f"current_{case}.txt")
        loop = double_injected_loop(voltage, current)
        margins.append((case, phase_margin(voltage["frequency"], loop)))
        gains.append((case, gain_margin(voltage["frequency"], loop)))
    if len(margins) != expected:
        raise MeasureError(f"{len(margins)} loop tables, expected {expected}")
    figures = dict(("pm_" + case, figure) for case, figure in margins)
    figures.update(("gm_" + case, figure) for case, figure in gains)
    figures["pm_deg"] = lowest(margins)[1]
    figures["gm_db"] = lowest(gains)[1]
    if supply:
        rejections = [(speed, supply_rejection(read_table(folder / f"psrr_{code}.txt")))
                      for code, speed in (("1", "fast"), ("0", "lp"))]
        figures.update((f"psrr_{speed}_db", figure) for speed, figure in rejections)
        figures["psrr_db"] = lowest(rejections)[1]
    return figures


def logic_record(folder, flag, at_name, failure):
    """Table and values of a bench with the logic, once its flag was high when it had to be."""
    table = read_table(folder / "error.txt")
    values = read_values(folder / "run.log")
    vddd, at = need(values, "vdddc", at_name)
    if sample(table["time"], table[flag], at) < vddd / 2:
        raise MeasureError(failure)
    return table, values


def window_offsets(table, values, names):
    """Mean column error in each named window, signed and as a magnitude, in mV."""
    figures = {}
    for name in names:
        start, end = need(values, name + "_start", name + "_end")
        signed = window_mean(table["time"], table["error"], start, end)
        figures[name + "_signed_mv"] = 1e3 * signed
        figures[name + "_mv"] = 1e3 * abs(signed)
    return figures


def trim(folder):
    table, values = logic_record(folder, "v(done)", "done_by",
                                 "DONE had not risen by the end of the search window")
    return window_offsets(table, values, ("untrimmed", "offset", "rail_low", "rail_high", "lp"))


def system(folder):
    table, values = logic_record(folder, "v(done)", "done_by",
                                 "DONE had not risen by the end of the search window")
    cases = []
    for name in ("lp1", "lp2", "lp3", "fast1", "fast2", "fast3"):
        (at,) = need(values, name + "_at")
        cases.append((name, 1e3 * abs(sample(table["time"], table["error"], at))))
    figures = dict(("error_" + name, figure) for name, figure in cases)
    figures["error_mv"] = highest(cases)[1]
    return figures


def startup(folder):
    table, values = logic_record(folder, "v(busy)", "reset_at",
                                 "the reset did not land inside a search")
    cases = []
    for name in ("together", "vddd_first", "vdd_first", "reset"):
        start, end = need(values, name + "_start", name + "_end")
        cases.append((name, 1e6 * last_outside(table["time"], table["error"], start, end, 0.0)))
    figures = dict(("settle_" + name + "_us", figure) for name, figure in cases)
    figures["settle_us"] = highest(cases)[1]
    return figures


def boostup(folder):
    """How far each regulated node sits from its twin once the supply has come up."""
    table = read_table(folder / "start.txt")
    start, end = need(read_values(folder / "run.log"), "window_start", "window_end")
    pairs = {"bottom": ("v(itrn{})", "v(itrp{})"), "top": ("v(xota{}.foldr)", "v(xota{}.foldl)")}
    cases = []
    for booster, (regulated, twin) in pairs.items():
        for speed, name in ((1, "fast"), (0, "lp")):
            difference = [a - b for a, b in zip(table[regulated.format(speed)], table[twin.format(speed)])]
            cases.append((f"{booster}_{name}", 1e3 * abs(window_mean(table["time"], difference, start, end))))
    figures = dict(("start_" + name + "_mv", figure) for name, figure in cases)
    figures["start_mv"] = highest(cases)[1]
    return figures


TRIALS = 5
JUDGED = 2e-6  # the end of a trial, over which its levels count
BEFORE_EDGE = 50e-9  # left out before a trial's end, where its code changes


def trim_forced(folder):
    """Trimmed offsets in both ranges, the code found and the bottom booster's gate, with offsets
    forced in the bench."""
    table, values = logic_record(folder, "v(done)", "done_by",
                                 "DONE had not risen by the end of the search window")
    vddd, at = need(values, "vdddc", "offset_start")
    bits = [column(table, f"v(trim{bit})") for bit in range(5)]
    code = sum(1 << bit for bit in range(5) if sample(table["time"], bits[bit], at) > vddd / 2)
    figures = {"code": code}
    figures.update(window_offsets(table, values, ("offset", "lp")))
    figures.update(trial_gates(table, values))
    return figures


def trial_gates(table, values):
    """Highest level of the bottom booster's gate (gbn) at the end of each trial, and its level
    in drive after the search.

    The ends leave out the edges where a trial's code or the switches change, whose spikes are
    tens of ns long.
    """
    gate = column(table, "v(xota.gbn)")
    first, length = need(values, "trial_end_first", "trial_length")
    if length <= JUDGED:
        raise MeasureError(f"trials of {length:g} s are shorter than their judged end")
    highs = []
    for trial in range(TRIALS):
        end = first + trial * length - BEFORE_EDGE
        highs.append(window_extremes(table["time"], gate, end - JUDGED, end)[1])
    start, end = need(values, "offset_start", "offset_end")
    return {"gbn_max_v": max(highs), "gbn_drive_v": window_mean(table["time"], gate, start, end)}


SWING_BOUND = 1e-3  # static error allowed away from its value at VDD/2, V


def swing_edges(level, error, middle, bound=SWING_BOUND):
    """Input levels below and above middle where the error first moves bound from its value there."""
    if any(b <= a for a, b in zip(level, level[1:])):
        raise MeasureError("the sweep's levels do not rise")
    if not level[0] < middle < level[-1]:
        raise MeasureError(f"the sweep does not hold {middle:g} V")
    reference = sample(level, error, middle)
    start = next(index for index, value in enumerate(level) if value > middle)

    def edge(indices):
        previous = None
        for index in indices:
            deviation = abs(error[index] - reference)
            if deviation > bound:
                if previous is None:
                    return level[index]
                d0 = abs(error[previous] - reference)
                share = (bound - d0) / (deviation - d0)
                return level[previous] + share * (level[index] - level[previous])
            previous = index
        raise MeasureError(f"the error stays within {1e3 * bound:g} mV to the end of the sweep")

    return edge(range(start - 1, -1, -1)), edge(range(start, len(level)))


def swing(folder):
    """Output range over which the static error of the unity-gain loop stays within the bound."""
    (vdd,) = need(read_values(folder / "run.log"), "vddc")
    cases_low, cases_high = [], []
    for speed, name in ((1, "fast"), (0, "lp")):
        down = read_table(folder / f"swing_{speed}_down.txt")
        up = read_table(folder / f"swing_{speed}_up.txt")
        level = column(down, "v-sweep")[::-1] + column(up, "v-sweep")[1:]
        error = column(down, "error")[::-1] + column(up, "error")[1:]
        low, high = swing_edges(level, error, vdd / 2)
        cases_low.append((name, low))
        cases_high.append((name, vdd - high))
    figures = {f"low_{name}_v": figure for name, figure in cases_low}
    figures.update((f"high_margin_{name}_v", figure) for name, figure in cases_high)
    figures["low_v"] = highest(cases_low)[1]
    figures["high_margin_v"] = highest(cases_high)[1]
    return figures


BENCHES = {
    "swing": swing,
    "settle": settle, "thd": thd, "iq": iq, "gain": gain, "stability": stability,
    "trim": trim, "system": system, "startup": startup, "boostup": boostup,
    "trim_forced": trim_forced,
    "ota_loop": lambda folder: stability(folder, expected=2, supply=False),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python3 -m flushrail.measure " + "|".join(BENCHES), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](pathlib.Path(folder))
    except (MeasureError, KeyError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    broken = [name for name, figure in figures.items() if not math.isfinite(figure)]
    if broken:
        print(f"{argv[1]}: figures that are not finite: " + ", ".join(broken), file=sys.stderr)
        return 1
    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
