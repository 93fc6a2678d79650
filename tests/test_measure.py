import math

import pytest

from flushrail import measure


def grid(stop, points):
    return [stop * index / (points - 1) for index in range(points)]


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# SETTLING

def test_settle_time_of_a_rising_exponential():
    time = grid(20e-6, 20001)
    value = [0.3 + 2.7 * (1 - math.exp(-t / 1e-6)) for t in time]
    expected = 1e-6 * math.log(2.7 / 5e-3)
    assert measure.settle_time(time, value, 0, 20e-6, 0.3, 3.0) == pytest.approx(expected, rel=1e-3)


def test_settle_time_of_a_falling_edge_counts_from_its_start():
    time = grid(40e-6, 40001)
    value = [3.0 if t < 10e-6 else 0.3 + 2.7 * math.exp(-(t - 10e-6) / 2e-6) for t in time]
    expected = 2e-6 * math.log(2.7 / 5e-3)
    assert measure.settle_time(time, value, 10e-6, 40e-6, 3.0, 0.3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_takes_the_band_about_an_offset_end():
    time = grid(20e-6, 20001)
    value = [0.312 + 2.7 * (1 - math.exp(-t / 1e-6)) for t in time]
    expected = 1e-6 * math.log(2.7 / 5e-3)
    assert measure.settle_time(time, value, 0, 20e-6, 0.3, 3.0) == pytest.approx(expected, rel=1e-3)


def test_settle_time_refuses_a_flat_record():
    time = grid(20e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, [3.0] * len(time), 0, 20e-6, 0.3, 3.0)


def test_settle_time_refuses_a_column_that_stops_short():
    time = grid(20e-6, 20001)
    for start, driven, stop in ((0.3, 3.0, 2.95), (3.0, 0.3, 0.35)):
        value = [stop + (start - stop) * math.exp(-t / 1e-6) for t in time]
        with pytest.raises(measure.MeasureError):
            measure.settle_time(time, value, 0, 20e-6, start, driven)


def test_settle_time_refuses_a_step_the_wrong_way():
    time = grid(20e-6, 20001)
    value = [3.0 - 2.7 * (1 - math.exp(-t / 1e-6)) for t in time]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0, 20e-6, 0.3, 3.0)


def creeping_record(stop):
    """A rise that settles fast to 8 mV above 3.0 V, then creeps down to 3.0 V over 100 us."""
    time = grid(stop, int(stop / 10e-9) + 1)
    value = []
    for t in time:
        creep = 8e-3 * min(max(t - 9.5e-6, 0.0), 100e-6) / 100e-6
        value.append(3.008 - 2.708 * math.exp(-t / 0.5e-6) - creep)
    return time, value


def test_settle_time_refuses_a_column_that_creeps():
    # in a low-power window of 49.9 us the band about the end would be met at 2.9 us
    time, value = creeping_record(49.9e-6)
    assert measure.last_outside(time, value, 0, 49.9e-6, 3.0, 5e-3) == pytest.approx(47e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.settle_time(time, value, 0, 49.9e-6, 0.3, 3.0)


def test_settle_time_of_a_creep_that_ends_inside_its_window():
    time, value = creeping_record(144e-6)
    assert measure.settle_time(time, value, 0, 144e-6, 0.3, 3.0) == pytest.approx(47e-6, rel=1e-3)


def test_last_outside_sees_a_late_excursion():
    time = grid(10e-6, 10001)
    value = [0.02 if 6e-6 < t < 7e-6 else 0.0 for t in time]
    assert measure.last_outside(time, value, 0, 10e-6, 0.0) == pytest.approx(7e-6, abs=2e-9)


def test_window_outside_the_record_fails():
    time = grid(1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, [0.0] * 11, 0, 2e-6, 0.3, 3.0)


def test_window_mean_and_sample_of_a_ramp():
    time = grid(10.0, 11)
    value = [2 * t for t in time]
    assert measure.window_mean(time, value, 2.5, 7.5) == pytest.approx(10.0)
    assert measure.sample(time, value, 3.25) == pytest.approx(6.5)


# DISTORTION

def tone(amplitudes, start=37e-6, periods=2, frequency=10e3, points=20001):
    time = [start + periods / frequency * index / (points - 1) for index in range(points)]
    value = [1.65 + sum(a * math.sin(2 * math.pi * (k + 1) * frequency * t + 0.3 * k)
                        for k, a in enumerate(amplitudes)) for t in time]
    return time, value


def test_thd_of_a_third_harmonic_at_one_percent():
    time, value = tone([1.2, 0.0, 0.012])
    amplitudes = measure.harmonic_amplitudes(time, value, 10e3)
    assert amplitudes[0] == pytest.approx(1.2, rel=1e-3)
    assert measure.thd_dbc(amplitudes) == pytest.approx(-40.0, abs=0.05)


def test_thd_adds_the_harmonic_powers():
    time, value = tone([1.0, 0.003, 0.004])
    amplitudes = measure.harmonic_amplitudes(time, value, 10e3)
    assert measure.thd_dbc(amplitudes) == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_thd_needs_a_whole_period():
    time, value = tone([1.0], periods=0.5)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_amplitudes(time, value, 10e3)


# LOOPS

def two_pole_loop(gain, first, second):
    frequency = [10 ** (3 + index / 50) for index in range(300)]
    loop = [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]
    return frequency, loop


def test_phase_margin_of_a_two_pole_loop():
    frequency, loop = two_pole_loop(1e4, 1e3, 20e6)
    crossing = next(f for f, t in zip(frequency, loop) if abs(t) < 1)
    # exact crossing from |T| = 1 of the same function
    low, high = crossing / 1.1, crossing
    for _ in range(60):
        middle = math.sqrt(low * high)
        value = abs(1e4 / ((1 + 1j * middle / 1e3) * (1 + 1j * middle / 20e6)))
        low, high = (middle, high) if value > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 20e6))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_unwraps_past_180_degrees():
    frequency = [10 ** (1 + index / 50) for index in range(400)]
    loop = [1e6 / (1 + 1j * f / 1e3) ** 3 for f in frequency]
    assert measure.phase_margin(frequency, loop) < 0
    # from 1 kHz, the poles' own frequency, the sweep starts at -135 degrees and its sign is unknown
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.phase_margin(frequency[100:], loop[100:])


FIVE_POLES = (10.0, 5e6, 100e6, 300e6, 1e9)


def five_pole_loop(gain, frequency):
    loop = []
    for f in frequency:
        value = gain
        for pole in FIVE_POLES:
            value /= 1 + 1j * f / pole
        loop.append(value)
    return loop


def five_pole_margins():
    """Phase and gain margins of 1e4 over the five poles, from the function itself."""
    def phase(f):
        return -sum(math.atan(f / pole) for pole in FIVE_POLES)

    def magnitude(f):
        return 1e4 / math.prod(math.hypot(1, f / pole) for pole in FIVE_POLES)

    def bisect(falling, low, high):
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if falling(middle) > 0 else (low, middle)
        return low

    crossing = bisect(lambda f: magnitude(f) - 1, 10.0, 1e9)
    turn = bisect(lambda f: phase(f) + math.pi, 10.0, 1e9)
    return 180 + math.degrees(phase(crossing)), -20 * math.log10(magnitude(turn))


def test_margins_of_the_five_pole_loop():
    frequency = [10 ** (1 + k / 50) for k in range(401)]
    margin, gain_margin = five_pole_margins()
    assert margin == pytest.approx(88.78, abs=0.01)
    assert gain_margin == pytest.approx(57.21, abs=0.01)
    loop = five_pole_loop(1e4, frequency)
    assert measure.phase_margin(frequency, loop) == pytest.approx(margin, abs=0.05)
    assert measure.gain_margin(frequency, loop) == pytest.approx(gain_margin, abs=0.05)


def test_margins_refuse_an_inverted_loop():
    # unwrapped from +180 degrees, this loop read 268.8 degrees and 144.6 dB
    frequency = [10 ** (1 + k / 50) for k in range(401)]
    loop = five_pole_loop(-1e4, frequency)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.phase_margin(frequency, loop)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.gain_margin(frequency, loop)


def test_phase_margin_fails_without_a_crossing():
    frequency, loop = two_pole_loop(0.5, 1e3, 20e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop)


def broken_loop(frequency, forward, z_in, z_out):
    """The two injections at a break between a source of gain A and impedance Zo and a load Zin.

    The true loop gain is A Zin / (Zin + Zo).
    """
    voltage = {"frequency": frequency, "v(fbb)": [], "v(inn)": []}
    current = {"frequency": frequency, "i(vinj)": []}
    for a, zi, zo in zip(forward, z_in, z_out):
        t_v = a + zo / zi
        voltage["v(inn)"].append(1 / (1 + t_v))
        voltage["v(fbb)"].append(-t_v / (1 + t_v))
        node = 1 / (1 / zi + (1 + a) / zo)
        current["i(vinj)"].append(-node / zi)
    return voltage, current


def three_pole(frequency, gain, pole):
    return [gain / (1 + 1j * f / pole) ** 3 for f in frequency]


def test_double_injection_recovers_a_loaded_loop():
    frequency = [10 ** (3 + k / 50) for k in range(301)]
    forward = [1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 30e6)) for f in frequency]
    z_in = [1 / (2j * math.pi * f * 1e-12) for f in frequency]
    z_out = [20e3] * len(frequency)
    voltage, current = broken_loop(frequency, forward, z_in, z_out)
    found = measure.double_injected_loop(voltage, current)
    for f, a, zi, zo, t in zip(frequency, forward, z_in, z_out, found):
        assert t == pytest.approx(a * zi / (zi + zo), rel=1e-9)
    # voltage injection alone misses the load, so its margin differs
    alone = measure.phase_margin(frequency, measure.injected_loop(voltage))
    assert measure.phase_margin(frequency, found) < alone - 1


def test_double_injection_catches_a_swapped_current():
    frequency = [1e3, 1e4, 1e5]
    forward = [100.0, 50.0, 10.0]
    voltage, current = broken_loop(frequency, forward, [1e4] * 3, [1e3] * 3)
    assert measure.double_injected_loop(voltage, current)[0] == pytest.approx(100 / 1.1)
    current["i(vinj)"] = [-value for value in current["i(vinj)"]]
    found = measure.double_injected_loop(voltage, current)
    assert abs(found[0]) != pytest.approx(100 / 1.1, rel=0.1)


def test_double_injection_refuses_mismatched_sweeps():
    voltage, current = broken_loop([1e3, 1e4], [10.0, 5.0], [1e6] * 2, [1e3] * 2)
    current["frequency"] = [1e3, 2e4]
    with pytest.raises(measure.MeasureError):
        measure.double_injected_loop(voltage, current)


def test_gain_margin_of_a_three_pole_loop():
    # the phase reaches -180 degrees at sqrt(3) times the pole, where |T| is the gain over 8
    frequency = [10 ** (2 + k / 200) for k in range(1201)]
    for gain in (4.0, 2.0):
        margin = measure.gain_margin(frequency, three_pole(frequency, gain, 1e5))
        assert margin == pytest.approx(-20 * math.log10(gain / 8), abs=0.01)


def test_gain_margin_fails_where_the_phase_stops_short():
    frequency, loop = two_pole_loop(1e4, 1e3, 20e6)
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(frequency, loop)


def write_loop_case(folder, case, frequency, loop):
    """The stability bench's two tables of one case, for a loop broken far from its own impedances."""
    voltage, current = broken_loop(frequency, loop, [1e12] * len(frequency), [1e-3] * len(frequency))
    write_table(folder / f"loop_{case}.txt", {
        "frequency": frequency,
        "v(fbb)": [v.real for v in voltage["v(fbb)"]], "v(fbb) ": [v.imag for v in voltage["v(fbb)"]],
        "v(inn)": [v.real for v in voltage["v(inn)"]], "v(inn) ": [v.imag for v in voltage["v(inn)"]]})
    write_table(folder / f"current_{case}.txt", {
        "frequency": frequency,
        "i(vinj)": [v.real for v in current["i(vinj)"]], "i(vinj) ": [v.imag for v in current["i(vinj)"]]})


def test_stability_takes_the_lowest_margins(tmp_path):
    frequency = [10 ** (3 + k / 100) for k in range(601)]
    cases = {"1_10p_1": (3.0, 1e5), "1_10p_2": (5.0, 1e5)}
    for case, (gain, pole) in cases.items():
        write_loop_case(tmp_path, case, frequency, three_pole(frequency, gain, pole))
    for code, rejection in (("1", 0.01), ("0", 0.001)):
        write_table(tmp_path / f"psrr_{code}.txt", {
            "frequency": frequency[:3], "v(out)": [rejection / 10, rejection, rejection / 3],
            "v(out) ": [0.0] * 3})
    figures = measure.stability(tmp_path, expected=2)
    assert figures["psrr_fast_db"] == pytest.approx(40.0)
    assert figures["psrr_lp_db"] == pytest.approx(60.0)
    assert figures["psrr_db"] == pytest.approx(40.0)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(5 / 8), abs=0.02)
    assert figures["pm_deg"] == pytest.approx(figures["pm_1_10p_2"])
    assert figures["pm_1_10p_2"] < figures["pm_1_10p_1"]
    (tmp_path / "current_1_10p_1.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.stability(tmp_path, expected=2)


def write_loop_tables(folder, gain, cases):
    frequency = [10 ** (1 + k / 50) for k in range(401)]
    for case in cases:
        write_loop_case(folder, case, frequency, five_pole_loop(gain, frequency))


STABILITY_CASES = [f"{speed}_{load}_{index}" for speed in (1, 0) for load in ("10p", "30p", "100p")
                   for index in (1, 2, 3)]


def test_stability_of_the_five_pole_loop(tmp_path):
    write_loop_tables(tmp_path, 1e4, STABILITY_CASES)
    figures = measure.stability(tmp_path, supply=False)
    margin, gain_margin = five_pole_margins()
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["gm_db"] == pytest.approx(gain_margin, abs=0.05)


@pytest.mark.parametrize("bench, cases", [("stability", STABILITY_CASES), ("ota_loop", ["1_30p_2", "0_30p_2"])])
def test_stability_refuses_an_inverted_loop(tmp_path, bench, cases):
    write_loop_tables(tmp_path, -1e4, cases)
    for code in ("1", "0"):
        write_table(tmp_path / f"psrr_{code}.txt", {"frequency": [1e2, 1e3], "v(out)": [0.01] * 2,
                                                    "v(out) ": [0.0] * 2})
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.BENCHES[bench](tmp_path)


def test_worst_case_in_both_orders():
    assert measure.lowest([("a", 61.0), ("b", 74.0)]) == ("a", 61.0)
    assert measure.lowest([("b", 74.0), ("a", 61.0)]) == ("a", 61.0)
    assert measure.highest([("a", 0.4), ("b", 3.1)]) == ("b", 3.1)
    assert measure.highest([("b", 3.1), ("a", 0.4)]) == ("b", 3.1)


# FILES

def test_garbled_table_fails(tmp_path):
    path = tmp_path / "column.txt"
    path.write_text("time v(col)\n0 0.3\n1e-6 abc\n2e-6 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "column.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_values(tmp_path / "run.log")


def test_complex_columns_pair_up(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency v(fbb) v(fbb) v(inn) v(inn)\n1 2 3 1 0\n10 4 5 1 0\n")
    table = measure.read_table(path)
    assert table["v(fbb)"] == [complex(2, 3), complex(4, 5)]


def test_values_keep_the_last_and_drop_the_plot_prefix(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("done_by = 1\nconst.vdddc = 1.2e+00\ndone_by = 2\nnoise line = x\n")
    assert measure.read_values(path) == {"done_by": 2.0, "vdddc": 1.2}


# BENCHES

def test_system_reports_the_worst_step_in_either_order(tmp_path):
    times = {"lp1": 165e-6, "lp2": 210e-6, "lp3": 255e-6, "fast1": 268e-6, "fast2": 276e-6,
             "fast3": 284e-6}
    for worst, size in (("lp1", 3e-3), ("fast3", 4e-3)):
        time = grid(286e-6, 28601)
        error = [size if abs(t - times[worst]) < 0.5e-6 else 1e-4 for t in time]
        done = [1.2 if t > 113e-6 else 0.0 for t in time]
        write_table(tmp_path / "error.txt", {"time": time, "error": error, "v(done)": done})
        lines = [f"{name}_at = {at}" for name, at in times.items()]
        (tmp_path / "run.log").write_text("\n".join(lines + ["vdddc = 1.2", "done_by = 120e-6"]))
        assert measure.system(tmp_path)["error_mv"] == pytest.approx(size * 1e3)


SYSTEM_STEPS = {"lp1": 165e-6, "lp2": 210e-6, "lp3": 255e-6, "fast1": 268e-6, "fast2": 276e-6,
                "fast3": 284e-6}


def test_system_reads_a_step_short_of_its_level_as_a_magnitude(tmp_path):
    time = grid(286e-6, 28601)
    error = [-6e-3 if abs(t - SYSTEM_STEPS["fast2"]) < 0.5e-6 else 1e-4 for t in time]
    done = [1.2 if t > 113e-6 else 0.0 for t in time]
    write_table(tmp_path / "error.txt", {"time": time, "error": error, "v(done)": done})
    lines = [f"{name}_at = {at}" for name, at in SYSTEM_STEPS.items()]
    (tmp_path / "run.log").write_text("\n".join(lines + ["vdddc = 1.2", "done_by = 120e-6"]))
    figures = measure.system(tmp_path)
    assert figures["error_fast2"] == pytest.approx(6.0)
    assert figures["error_mv"] == pytest.approx(6.0)
    assert figures["error_mv"] > 5  # the function row's limit, max 5 mV


# QUIESCENT CURRENT

def write_supply(folder, fast, low_power):
    """VDD's current, negative as it delivers, with other levels outside the two windows."""
    time = grid(100e-6, 10001)
    current = []
    for t in time:
        if 25e-6 <= t <= 45e-6:
            current.append(-fast)
        elif 85e-6 <= t <= 100e-6:
            current.append(-low_power)
        else:
            current.append(-400e-6)
    write_table(folder / "supply.txt", {"time": time, "i(vdd)": current})
    (folder / "run.log").write_text("fast_start = 30e-6\nfast_end = 40e-6\nlp_start = 90e-6\nlp_end = 100e-6\n")


def test_iq_reads_the_delivered_current_in_each_window(tmp_path):
    write_supply(tmp_path, 115e-6, 21.7e-6)
    figures = measure.iq(tmp_path)
    assert figures["fast_ua"] == pytest.approx(115.0, rel=1e-6)
    assert figures["lp_ua"] == pytest.approx(21.7, rel=1e-6)


def test_iq_of_a_ramp_is_its_mean():
    # a current that falls through the window: the mean, neither end nor half of it
    time = grid(100e-6, 10001)
    current = [-(130e-6 - 0.5 * t) for t in time]
    assert -1e6 * measure.window_mean(time, current, 30e-6, 40e-6) == pytest.approx(112.5, rel=1e-6)


def test_iq_fails_without_a_window(tmp_path):
    write_supply(tmp_path, 115e-6, 21.7e-6)
    (tmp_path / "run.log").write_text("fast_start = 30e-6\nfast_end = 40e-6\nlp_start = 90e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.iq(tmp_path)


# START-UP

STARTUP_WINDOWS = {"together": (0.0, 59e-6), "vddd_first": (100e-6, 159e-6), "vdd_first": (180e-6, 259e-6),
                   "reset": (315e-6, 369e-6)}


def write_startup(folder, taus, busy_at_reset=True):
    """An error that decays from 0.5 V with one time constant a window, zero between them."""
    time = grid(370e-6, 37001)
    error = []
    for t in time:
        level = 0.0
        for name, (start, end) in STARTUP_WINDOWS.items():
            if start <= t <= end:
                level = 0.5 * math.exp(-(t - start) / taus[name])
        error.append(level)
    busy = [1.2 if busy_at_reset and 300e-6 < t < 330e-6 else 0.0 for t in time]
    write_table(folder / "error.txt", {"time": time, "error": error, "v(busy)": busy})
    lines = [f"{name}_{edge} = {at}" for name, window in STARTUP_WINDOWS.items()
             for edge, at in zip(("start", "end"), window)]
    (folder / "run.log").write_text("\n".join(lines + ["vdddc = 1.2", "reset_at = 314e-6"]) + "\n")


def test_startup_takes_the_slowest_case_into_5_mv(tmp_path):
    # 0.5 V falls into 5 mV in ln(100) time constants, into 10 mV in ln(50)
    for taus in ({"together": 2e-6, "vddd_first": 1.5e-6, "vdd_first": 5e-6, "reset": 1e-6},
                 {"together": 5e-6, "vddd_first": 1.5e-6, "vdd_first": 1e-6, "reset": 2e-6},
                 {"together": 1e-6, "vddd_first": 5e-6, "vdd_first": 2e-6, "reset": 1.5e-6},
                 {"together": 1e-6, "vddd_first": 1.5e-6, "vdd_first": 2e-6, "reset": 5e-6}):
        write_startup(tmp_path, taus)
        figures = measure.startup(tmp_path)
        for name, tau in taus.items():
            assert figures[f"settle_{name}_us"] == pytest.approx(1e6 * tau * math.log(100), rel=1e-3)
        assert figures["settle_us"] == pytest.approx(5 * math.log(100), rel=1e-3)


def test_startup_fails_when_the_reset_misses_a_search(tmp_path):
    write_startup(tmp_path, {"together": 2e-6, "vddd_first": 1.5e-6, "vdd_first": 5e-6, "reset": 1e-6},
                  busy_at_reset=False)
    with pytest.raises(measure.MeasureError):
        measure.startup(tmp_path)


def write_gain_tables(folder, gains):
    for (name, gain) in gains:
        # Vinj = 1 between INN and the feedback node, so V(inn) = 1 / (1 + T)
        inn = 1 / (1 + gain)
        folder.joinpath(f"{name}.txt").write_text(
            f"frequency v(fbb) v(fbb) v(inn) v(inn)\n1 {inn - 1:.15e} 0 {inn:.15e} 0\n")


def test_gain_reads_the_loop_and_picks_the_lowest_in_either_order(tmp_path):
    names = [f"gain_{r}_{i}" for r in (1, 0) for i in range(1, 6)]
    for low in (names[0], names[-1]):
        gains = [(name, 100.0 if name == low else 3000.0) for name in names]
        write_gain_tables(tmp_path, gains)
        figures = measure.gain(tmp_path)
        assert figures["min_db"] == pytest.approx(40.0, abs=1e-6)
        assert figures[low] == pytest.approx(40.0, abs=1e-6)
        assert figures[names[4]] == pytest.approx(20 * math.log10(3000.0), abs=1e-6)


def test_gain_fails_on_a_negative_loop_or_a_missing_level(tmp_path):
    names = [f"gain_{r}_{i}" for r in (1, 0) for i in range(1, 6)]
    write_gain_tables(tmp_path, [(name, -50.0 if name == names[3] else 3000.0) for name in names])
    with pytest.raises(measure.MeasureError):
        measure.gain(tmp_path)
    write_gain_tables(tmp_path, [(name, 3000.0) for name in names])
    tmp_path.joinpath(names[2] + ".txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.gain(tmp_path)


def test_trim_fails_when_done_never_rises(tmp_path):
    time = grid(190e-6, 1901)
    write_table(tmp_path / "error.txt", {"time": time, "error": [1e-4] * 1901, "v(done)": [0.0] * 1901})
    names = ["untrimmed", "offset", "rail_low", "rail_high", "lp"]
    lines = [f"{name}_{edge} = {at}" for name in names for edge, at in (("start", 20e-6), ("end", 24e-6))]
    (tmp_path / "run.log").write_text("\n".join(lines + ["vdddc = 1.2", "done_by = 140e-6"]))
    with pytest.raises(measure.MeasureError):
        measure.trim(tmp_path)


def test_trim_prints_magnitudes(tmp_path):
    time = grid(220e-6, 2201)
    error = [-0.8e-3 if t < 100e-6 else (0.2e-3 if t < 200e-6 else -1.1e-3) for t in time]
    write_table(tmp_path / "error.txt", {"time": time, "error": error, "v(done)": [1.2] * 2201})
    windows = {"untrimmed": (20e-6, 24e-6), "offset": (144e-6, 149e-6),
               "rail_low": (164e-6, 169e-6), "rail_high": (184e-6, 189e-6), "lp": (214e-6, 219e-6)}
    lines = [f"{name}_start = {start}\n{name}_end = {end}" for name, (start, end) in windows.items()]
    (tmp_path / "run.log").write_text("\n".join(lines + ["vdddc = 1.2", "done_by = 140e-6"]))
    figures = measure.trim(tmp_path)
    assert figures["untrimmed_mv"] == pytest.approx(0.8)
    assert figures["untrimmed_signed_mv"] == pytest.approx(-0.8)
    assert figures["offset_mv"] == pytest.approx(0.2)
    assert figures["lp_mv"] == pytest.approx(1.1)
    assert figures["lp_signed_mv"] == pytest.approx(-1.1)


def test_trim_fails_without_the_low_power_window(tmp_path):
    time = grid(220e-6, 2201)
    write_table(tmp_path / "error.txt", {"time": time, "error": [1e-4] * 2201, "v(done)": [1.2] * 2201})
    names = ["untrimmed", "offset", "rail_low", "rail_high"]
    lines = [f"{name}_{edge} = {at}" for name in names for edge, at in (("start", 20e-6), ("end", 24e-6))]
    (tmp_path / "run.log").write_text("\n".join(lines + ["vdddc = 1.2", "done_by = 140e-6"]))
    with pytest.raises(measure.MeasureError):
        measure.trim(tmp_path)


def test_main_fails_on_an_empty_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "settle"]) == 1
    assert measure.main(["measure", "nobench"]) == 2


# SETTLE AT THREE CODES

SETTLE_WINDOWS = {"up_fast": (10e-6, 30e-6), "down_fast": (30e-6, 60e-6),
                  "up_lp": (70e-6, 150e-6), "down_lp": (150e-6, 230e-6)}


def settle_record(tau_fast, tau_lp):
    """Column steps that settle with one time constant in each range."""
    time = grid(230e-6, 23001)
    column = []
    for t in time:
        level = 0.3
        for name, (start, end) in SETTLE_WINDOWS.items():
            if start <= t < end:
                tau = tau_fast if name.endswith("fast") else tau_lp
                target, origin = (3.0, 0.3) if name.startswith("up") else (0.3, 3.0)
                level = target + (origin - target) * math.exp(-(t - start) / tau)
        column.append(level)
    return time, column


def write_settle(folder, taus, dips=None):
    """Records at each code; dips maps a code to the gbp level during its rising steps."""
    dips = dips or {}
    for code, (tau_fast, tau_lp) in taus.items():
        time, column = settle_record(tau_fast, tau_lp)
        gate = []
        for t in time:
            dip = [level for name, level in dips.get(code, {}).items()
                   if SETTLE_WINDOWS[name][0] + 1e-6 < t < SETTLE_WINDOWS[name][0] + 2e-6]
            gate.append(dip[0] if dip else 2.4)
        write_table(folder / f"column_{code}.txt", {"time": time, "v(col)": column, "v(xdut.xchan.xota.gbp)": gate})
    lines = [f"{name}_{edge} = {value}" for name, window in SETTLE_WINDOWS.items()
             for edge, value in zip(("start", "end"), window)] + ["level_low = 0.3", "level_high = 3.0"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_settle_takes_the_slowest_code_in_each_range(tmp_path):
    taus = {16: (0.4e-6, 3e-6), 0: (0.5e-6, 2e-6), 31: (0.3e-6, 4e-6)}
    write_settle(tmp_path, taus)
    figures = measure.settle(tmp_path)
    assert figures["fast_us"] == pytest.approx(0.5 * math.log(2.7 / 5e-3), rel=2e-3)
    assert figures["lp_us"] == pytest.approx(4 * math.log(2.7 / 5e-3), rel=2e-3)
    assert figures["up_fast_0_us"] == pytest.approx(figures["down_fast_0_us"], rel=2e-3)


def test_settle_reads_the_gate_at_code_0_alone(tmp_path):
    taus = {16: (0.4e-6, 3e-6), 0: (0.5e-6, 2e-6), 31: (0.3e-6, 4e-6)}
    dips = {0: {"up_fast": 1.4, "up_lp": 1.0, "down_fast": 0.6}, 31: {"up_lp": 0.5}}
    write_settle(tmp_path, taus, dips)
    figures = measure.settle(tmp_path)
    assert figures["gbp_up_fast_v"] == pytest.approx(1.4)
    assert figures["gbp_up_lp_v"] == pytest.approx(1.0)
    assert figures["gbp_min_v"] == pytest.approx(1.0)


def test_settle_fails_without_the_gate(tmp_path):
    write_settle(tmp_path, {16: (0.4e-6, 3e-6), 0: (0.5e-6, 2e-6), 31: (0.3e-6, 4e-6)})
    table = measure.read_table(tmp_path / "column_0.txt")
    write_table(tmp_path / "column_0.txt", {"time": table["time"], "v(col)": table["v(col)"]})
    with pytest.raises(measure.MeasureError):
        measure.settle(tmp_path)


def test_settle_fails_without_the_driven_levels(tmp_path):
    write_settle(tmp_path, {16: (0.4e-6, 3e-6), 0: (0.5e-6, 2e-6), 31: (0.3e-6, 4e-6)})
    log = tmp_path / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "level" not in line))
    with pytest.raises(measure.MeasureError):
        measure.settle(tmp_path)


def test_settle_fails_without_a_code(tmp_path):
    write_settle(tmp_path, {16: (0.4e-6, 3e-6), 0: (0.5e-6, 2e-6)})
    with pytest.raises(measure.MeasureError):
        measure.settle(tmp_path)


# BOOSTER START-UP

def test_boostup_reports_the_largest_gap_in_either_order(tmp_path):
    time = grid(60e-6, 601)
    (tmp_path / "run.log").write_text("window_start = 55e-6\nwindow_end = 60e-6\n")
    for gaps in ((0.001, 0.3), (0.3, 0.001)):
        columns = {"time": time}
        for speed in (1, 0):
            columns[f"v(itrp{speed})"] = [0.17] * len(time)
            columns[f"v(itrn{speed})"] = [0.17 - gaps[0]] * len(time)
            columns[f"v(xota{speed}.foldl)"] = [3.1] * len(time)
            columns[f"v(xota{speed}.foldr)"] = [3.1 + (gaps[1] if speed == 0 else 0.0)] * len(time)
        write_table(tmp_path / "start.txt", columns)
        figures = measure.boostup(tmp_path)
        assert figures["start_mv"] == pytest.approx(300, rel=1e-6)
        assert figures["start_bottom_fast_mv"] == pytest.approx(1e3 * gaps[0], rel=1e-6)


# FORCED-OFFSET TRIM

def write_trim_forced(folder, code, gate=None, lp_error=-0.4e-3):
    time = grid(200e-6, 20001)
    columns = {"time": time, "error": [0.2e-3 if t < 180e-6 else lp_error for t in time],
               "v(done)": [1.2 if t > 130e-6 else 0.0 for t in time]}
    for bit in range(5):
        columns[f"v(trim{bit})"] = [1.2 * (code >> bit & 1)] * len(time)
    if gate is not None:
        columns["v(xota.gbn)"] = [gate(t) for t in time]
    write_table(folder / "error.txt", columns)
    lines = ["vdddc = 1.2", "done_by = 140e-6", "trial_end_first = 60.5e-6", "trial_length = 16e-6",
             "offset_start = 160e-6", "offset_end = 169e-6", "lp_start = 190e-6", "lp_end = 199e-6"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_trim_forced_reads_the_code_offsets_and_gate(tmp_path):
    def gate(t):
        if 108.5e-6 < t < 124.5e-6:
            return 1.455  # the last trial, railed
        if 60.51e-6 < t < 60.6e-6 or 125e-6 < t < 126e-6:
            return 2.6  # spikes where the code or the switches change
        return 0.865
    write_trim_forced(tmp_path, 17, gate)
    figures = measure.trim_forced(tmp_path)
    assert figures["code"] == 17
    assert figures["offset_mv"] == pytest.approx(0.2)
    assert figures["lp_mv"] == pytest.approx(0.4)
    assert figures["lp_signed_mv"] == pytest.approx(-0.4)
    assert figures["gbn_max_v"] == pytest.approx(1.455)
    assert figures["gbn_drive_v"] == pytest.approx(0.865)


def test_trim_forced_fails_without_the_gate(tmp_path):
    write_trim_forced(tmp_path, 15)
    with pytest.raises(measure.MeasureError):
        measure.trim_forced(tmp_path)


# RECORDS THAT CANNOT BE AN ANSWER

def test_a_table_with_nan_fails(tmp_path):
    path = tmp_path / "column.txt"
    path.write_text("time v(col)\n0 0.3\n1e-6 nan\n2e-6 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_a_nan_value_fails_where_it_is_needed(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("done_by = nan\nvdddc = 1.2\n")
    values = measure.read_values(path)
    assert measure.need(values, "vdddc") == [1.2]
    with pytest.raises(measure.MeasureError):
        measure.need(values, "done_by")


def test_trim_forced_fails_on_a_nan_window(tmp_path):
    write_trim_forced(tmp_path, 15, lambda t: 0.5)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("lp_end = 199e-6", "lp_end = nan"))
    with pytest.raises(measure.MeasureError):
        measure.trim_forced(tmp_path)
    write_trim_forced(tmp_path, 15, lambda t: float("nan") if t > 100e-6 else 0.5)
    with pytest.raises(measure.MeasureError):
        measure.trim_forced(tmp_path)


def test_main_refuses_a_figure_that_is_not_finite(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(measure.BENCHES, "thd", lambda folder: {"thd_dbc": float("nan")})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "thd"]) == 1
    assert "thd_dbc" in capsys.readouterr().err
