import math

import numpy
import pytest

from flushrail import measure, model, model_bench

# a nearly bare output node: one small section behind a small switch
BARE = ((100.0,), (10e-15,))
SMALL = 20e-15  # route and section together, F


def linear(gm=100e-6, C_out=10e-12, f_nd=1e12):
    return model.Amplifier(V_cm=(0.0, 3.3), Gm=(gm, gm), I_slew=1.0, f_nd=f_nd, C_out=C_out, R_sw=100.0,
                           C_route=10e-15)


def ramp_settling(tau, swing, band=model.BAND, edge=model.t_edge):
    """Closed form for one pole after a ramp input of length edge."""
    error = swing * tau / edge * (math.exp(edge / tau) - 1)
    return tau * math.log(error / band)


# SETTLING

def test_single_pole_settles_as_its_closed_form():
    amplifier = linear()
    tau = (10e-12 + SMALL) / 100e-6
    found = model.settle_time(amplifier, 0.3, 3.0, 3e-6, load=BARE)
    assert found == pytest.approx(ramp_settling(tau, 2.7), rel=0.01)


def test_single_pole_falls_as_it_rises():
    amplifier = linear(gm=50e-6)
    rise = model.settle_time(amplifier, 0.3, 3.0, 4e-6, load=BARE)
    fall = model.settle_time(amplifier, 3.0, 0.3, 4e-6, load=BARE)
    assert fall == pytest.approx(rise, rel=1e-3)
    assert rise == pytest.approx(ramp_settling((10e-12 + SMALL) / 50e-6, 2.7), rel=0.01)


def test_closed_form_helper():
    assert model.single_pole(100e-6, 10e-12, 2.7) == pytest.approx(1e-7 * math.log(540))


def test_slew_limited_ramp():
    amplifier = model.Amplifier(V_cm=(0.0, 3.3), Gm=(1e-3, 1e-3), I_slew=10e-6, f_nd=1e12, C_out=10e-12,
                                R_sw=100.0, C_route=10e-15)
    time, column = model.step_response(amplifier, 0.3, 3.0, 4e-6, load=BARE)
    rate = amplifier.I_slew / (amplifier.C_out + SMALL)
    early = numpy.interp(0.3 + 0.2 * 2.7, column, time)
    late = numpy.interp(0.3 + 0.8 * 2.7, column, time)
    assert 0.6 * 2.7 / (late - early) == pytest.approx(rate, rel=0.01)


def test_slew_falls_as_fast_as_it_rises():
    amplifier = model.Amplifier(V_cm=(0.0, 3.3), Gm=(1e-3, 1e-3), I_slew=20e-6, f_nd=1e12, C_out=10e-12,
                                R_sw=100.0, C_route=10e-15)
    time, rising = model.step_response(amplifier, 0.3, 3.0, 3e-6, load=BARE)
    _, falling = model.step_response(amplifier, 3.0, 0.3, 3e-6, load=BARE)
    assert numpy.allclose(rising - 0.3, 3.0 - falling, atol=1e-6)


def test_column_slows_the_settling_and_slew_rate_counts_it():
    amplifier = model.Amplifier(V_cm=(0.0, 3.3), Gm=(400e-6, 400e-6), I_slew=32e-6, f_nd=30e6,
                                C_out=1e-12, R_sw=200.0, C_route=0.2e-12)
    bare = model.settle_time(amplifier, 0.3, 3.0, 8e-6, load=BARE)
    loaded = model.settle_time(amplifier, 0.3, 3.0, 8e-6)
    assert loaded > 10 * bare
    assert model.slew_rate(amplifier) == pytest.approx(32e-6 / 31.2e-12)
    assert loaded == pytest.approx(2.7 / model.slew_rate(amplifier), rel=0.15)


def test_bad_column_fails():
    with pytest.raises(model.ModelError):
        model.network(linear(), ((333.0, 333.0), (10e-12,)))
    with pytest.raises(model.ModelError):
        model.network(linear(), ((333.0,), (0.0,)))


def test_output_current_limits_at_the_slew_current():
    amplifier = linear(gm=400e-6)
    amplifier.I_slew = 30e-6
    assert amplifier.output_current(1e-6, 1.0) == pytest.approx(400e-12, rel=1e-6)
    assert amplifier.output_current(1.0, 1.0) == pytest.approx(30e-6)
    assert amplifier.output_current(-1.0, 1.0) == pytest.approx(-30e-6)


# OFFSET AND TRIM

def test_weighted_offset_at_the_rails():
    # PMOS pair alone at 0.3 V, NMOS pair alone at VDD - 0.3 V, unequal offsets in both orders
    assert model.offset(2e-3, -1e-3, 0.0, 400e-6) == pytest.approx(-1e-3)
    assert model.offset(2e-3, -1e-3, 450e-6, 0.0) == pytest.approx(2e-3)
    assert model.offset(-1e-3, 2e-3, 0.0, 400e-6) == pytest.approx(2e-3)
    assert model.offset(-1e-3, 2e-3, 450e-6, 0.0) == pytest.approx(-1e-3)


def test_weighted_offset_between_the_rails():
    assert model.offset(2e-3, -1e-3, 300e-6, 100e-6) == pytest.approx((3 * 2e-3 - 1e-3) / 4)
    with pytest.raises(model.ModelError):
        model.offset(1e-3, 1e-3, 0.0, 0.0)


def test_pair_transconductances_follow_the_currents():
    gm_n, gm_p = model.pair_transconductances(8e-6, 24e-6, 13.0, 11.0)
    assert gm_n == pytest.approx(104e-6)
    assert gm_p == pytest.approx(264e-6)


def nominal_trim():
    return model.Trim.nominal(185e-9, 92.5e-9, 372e-6)


def test_trim_step_and_half_step():
    trim = nominal_trim()
    assert trim.V_step == pytest.approx(2 * 185e-9 / 372e-6)
    assert trim.voltage(16) - trim.voltage(17) == pytest.approx(trim.V_step)
    assert trim.voltage(16, search=True) - trim.voltage(16) == pytest.approx(trim.V_step / 2)
    # a higher code sends more to ITRP, which lowers the output
    assert trim.voltage(0) > 0 > trim.voltage(31)
    with pytest.raises(model.ModelError):
        trim.voltage(32)


def test_search_leaves_at_most_half_a_step():
    trim = nominal_trim()
    span = 14e-3
    for V_os in numpy.linspace(-span, span, 281):
        code, left = model.trimmed(V_os, trim)
        assert abs(left) <= trim.V_step / 2 * (1 + 1e-9), (V_os, code, left)


def test_search_codes_run_the_right_way():
    trim = nominal_trim()
    low, _ = model.trimmed(-5e-3, trim)
    high, _ = model.trimmed(5e-3, trim)
    assert high > model.MID_CODE > low


def test_search_saturates_beyond_the_range():
    trim = nominal_trim()
    code, left = model.trimmed(25e-3, trim)
    assert code == 31 and left > trim.V_step / 2
    code, left = model.trimmed(-25e-3, trim)
    assert code == 0 and left < -trim.V_step / 2


def test_search_with_noise_is_seeded():
    trim = nominal_trim()
    first = [model.trimmed(0.3e-3, trim, 0.2e-3, numpy.random.default_rng(7))[0] for _ in range(3)]
    again = [model.trimmed(0.3e-3, trim, 0.2e-3, numpy.random.default_rng(7))[0] for _ in range(3)]
    assert first == again


def test_trim_spread_without_mismatch_of_the_dac():
    spread = model.Spread((0.0, 0.0), ((1e-6, 0.0), (0.0, 1e-6)), 0.0, 0.0)
    result = model.trim_spread(spread, 0.5, 372e-6, 372e-6, 436e-6, 185e-9, 92.5e-9, 500, 3)
    step = 2 * 185e-9 / 372e-6
    assert numpy.max(numpy.abs(result["trimmed"])) <= step / 2 * (1 + 1e-9)
    assert numpy.std(result["untrimmed"]) == pytest.approx(math.sqrt(0.5e-6), rel=0.15)


def test_offset_across_the_range_meets_the_spread_at_its_three_levels():
    spread = model.Spread((0.2e-3, -0.3e-3), ((1e-6, 0.3e-6), (0.3e-6, 1.2e-6)), 0.015, 0.04)
    Gm = (372e-6, 380e-6, 436e-6)
    weight_n = 0.3
    result = model.trim_spread(spread, weight_n, *Gm, 185e-9, 92.5e-9, 200, 5)
    gm_n = (0.0, weight_n * Gm[1], Gm[2])
    gm_p = (Gm[0], (1 - weight_n) * Gm[1], 0.0)
    across = model.offset_across(result["V_os_n"], result["V_os_p"], result["I_trim"], gm_n, gm_p)
    assert across.shape == (200, 3)
    assert numpy.allclose(across[:, 0], result["rail_low"], atol=1e-12)
    assert numpy.allclose(across[:, 1], result["trimmed"], atol=1e-12)
    assert numpy.allclose(across[:, 2], result["rail_high"], atol=1e-12)


def test_offset_across_fails_where_no_pair_conducts():
    with pytest.raises(model.ModelError):
        model.offset_across([0.0], [0.0], [0.0], [0.0, 1e-4], [0.0, 1e-4])


# NOISE

def test_white_noise_integrates_to_its_band():
    frequency = numpy.logspace(0, 6, 61)
    density = numpy.full(len(frequency), 10e-9)
    assert model.integrated_noise(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e6 - 1), rel=1e-6)
    assert model.integrated_noise(frequency, density, high=1e4) == pytest.approx(10e-9 * math.sqrt(1e4 - 1), rel=1e-6)


def test_one_pole_noise_integrates_to_its_noise_bandwidth():
    frequency = numpy.logspace(0, 9, 451)
    corner = 1e4
    density = 1e-8 / numpy.sqrt(1 + (frequency / corner) ** 2)
    assert model.integrated_noise(frequency, density) == pytest.approx(1e-8 * math.sqrt(math.pi / 2 * corner), rel=0.01)


def test_garbled_noise_fails():
    with pytest.raises(model.ModelError):
        model.integrated_noise([1.0, 10.0, 5.0], [1e-9, 1e-9, 1e-9])
    with pytest.raises(model.ModelError):
        model.integrated_noise([1.0], [1e-9])
    with pytest.raises(model.ModelError):
        model.integrated_noise([1.0, 10.0], [1e-9, 1e-9], high=100.0)


# BENCH PARSING

NETLIST = """* extracted ota, renumbered fingers
.subckt ota INP INN AOUT ITRP ITRN VBP VCP VBN VCN VSW VDD VSS
X1 swd VSW tail tail sg13_hv_pmos w=20u l=0.5u
X2 tail VSW swd tail sg13_hv_pmos w=20u
+ l=0.5u
X3 tail_c VCP tail VDD sg13_hv_pmos w=20u l=2u
X4 tail VCP tail_c VDD sg13_hv_pmos w=20u l=2u
X5 ITRP INP tail tail sg13_hv_pmos w=20u l=0.5u
X6 swd swd VSS VSS sg13_hv_nmos w=10u l=2u
X7 mirror VCP foldl VDD sg13_hv_pmos w=20u l=2u
C1 tail VSS 1f
.ends ota
.subckt other A B
R1 A B 1k
.ends other
"""


def test_probe_cuts_the_switch_and_the_tail_cascode():
    copy, cuts = model_bench.probe_copy(NETLIST)
    lines = copy.splitlines()
    assert cuts == {"switch": 2, "tail": 2}
    assert lines[0].split()[:2] == [".subckt", "ota_probe"]
    assert "X1 swd_probe VSW tail tail sg13_hv_pmos w=20u l=0.5u" in lines
    assert "X2 tail VSW swd_probe tail sg13_hv_pmos w=20u l=0.5u" in lines
    assert "X3 tail_c VCP tail_probe VDD sg13_hv_pmos w=20u l=2u" in lines
    assert "X4 tail_probe VCP tail_c VDD sg13_hv_pmos w=20u l=2u" in lines
    assert "X5 ITRP INP tail tail sg13_hv_pmos w=20u l=0.5u" in lines
    assert "X6 swd swd VSS VSS sg13_hv_nmos w=10u l=2u" in lines
    assert "X7 mirror VCP foldl VDD sg13_hv_pmos w=20u l=2u" in lines
    assert "C1 tail VSS 1f" in lines
    assert "Vswitch swd_probe swd dc 0" in lines and "Vtail tail_probe tail dc 0" in lines
    assert lines[-1] == ".ends ota_probe"
    assert "R1" not in copy


def test_probe_fails_without_a_switch():
    netlist = NETLIST.replace("VSW", "VBP")
    with pytest.raises(model_bench.BenchError):
        model_bench.probe_copy(netlist)
    with pytest.raises(model_bench.BenchError):
        model_bench.probe_copy(".subckt other A B\n.ends other\n")


def test_failure_lines():
    assert model_bench.FAILURE.search("x\nError: no such vector v(col)\n")
    assert model_bench.FAILURE.search("dc simulation(s) aborted\n")
    assert model_bench.FAILURE.search("Warning from checkvalid: vector plus is not available or has zero length.\n")
    assert not model_bench.FAILURE.search("Warning: source stepping failed\nNote: Transient op finished successfully\n")


# a synthetic ota with known figures
LEVELS = numpy.round(numpy.arange(0.3, 3.0 + 1e-9, 0.1), 6)
FREQUENCY = numpy.logspace(4, 8, 41)
KNOWN = {"Gm_low": 400e-6, "Gm_high": 450e-6, "V_os": -0.7e-3, "I_T": 32e-6, "R_sw": 200.0,
         "f_nd": {1: 20e6, 2: 25e6, 3: 15e6}, "C_out": {1: 0.8e-12, 3: 1.2e-12}, "C_route": 0.25e-12,
         "C_in": 0.5e-12, "feedback": 2e-9}


def known_gm(level):
    return numpy.where(level > 1.8, KNOWN["Gm_high"], KNOWN["Gm_low"])


def write_table(path, names, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def complex_columns(values):
    return [numpy.real(values), numpy.imag(values)]


def write_ota(folder):
    for index in (1, 0):
        gm = known_gm(LEVELS)
        share = numpy.where(LEVELS > 1.8, 1.0, 0.0)
        for side, shift in ((1, 1e-3), (2, -1e-3)):
            current = gm * (shift + KNOWN["V_os"])
            write_table(folder / f"dc_{index}_{side}.txt",
                        ["v-sweep", "i(vgm)", "i(v.xota.vtail)", "i(v.xota.vswitch)", "v(ron)"],
                        [LEVELS, current, numpy.full(len(LEVELS), KNOWN["I_T"]), KNOWN["I_T"] * share,
                         LEVELS - KNOWN["R_sw"] * 10e-6])
        omega = 2j * math.pi * FREQUENCY
        for place, level in ((1, 0.3), (2, 1.65), (3, 3.0)):
            response = float(known_gm(numpy.array(level))) / (1 + FREQUENCY / KNOWN["f_nd"][place] * 1j)
            write_table(folder / f"gm_{index}_{place}.txt", ["frequency", "i(vgm)", "i(vgm)", "i(vin)", "i(vin)"],
                        [FREQUENCY] + complex_columns(response) + complex_columns(-omega * KNOWN["C_in"]))
            if place == 2:
                continue
            inn = 1 - omega * KNOWN["feedback"]
            output = -omega * KNOWN["C_out"][place] + response * (1 - inn)
            write_table(folder / f"admittance_{index}_{place}.txt",
                        ["frequency", "i(vac)", "i(vac)", "i(eout)", "i(eout)", "v(inn)", "v(inn)"],
                        [FREQUENCY] + complex_columns(output) + complex_columns(-omega * KNOWN["C_route"])
                        + complex_columns(inn))


def test_ota_figures_of_a_known_ota(tmp_path):
    write_ota(tmp_path)
    ranges = model_bench.ota_figures(tmp_path, 30e-12)
    fast = ranges["fast"]
    assert fast["Gm"][0] == pytest.approx(400e-6)
    assert fast["Gm"][-1] == pytest.approx(450e-6)
    assert numpy.allclose(fast["V_os"], -0.7e-3)
    assert numpy.allclose(fast["R_sw"], 200.0)
    assert fast["I_n"][0] == pytest.approx(0.0) and fast["I_p"][0] == pytest.approx(32e-6)
    assert fast["I_n"][-1] == pytest.approx(32e-6) and fast["I_p"][-1] == pytest.approx(0.0)
    assert fast["f_nd"]["low"] == pytest.approx(20e6, rel=0.02)
    assert fast["f_nd"]["high"] == pytest.approx(15e6, rel=0.02)
    assert fast["C_out"]["low"] == pytest.approx(0.8e-12, rel=1e-3)
    assert fast["C_out"]["high"] == pytest.approx(1.2e-12, rel=1e-3)
    assert fast["C_route"]["high"] == pytest.approx(0.25e-12, rel=1e-3)
    assert fast["C_in"] == pytest.approx(0.5e-12, rel=1e-3)
    loop = model_bench.amplifier(fast, "high")
    assert loop.R_sw == pytest.approx(200.0) and loop.C_out == pytest.approx(1.2e-12, rel=1e-3)
    assert loop.transconductance(3.0) == pytest.approx(450e-6)


def test_ota_figures_fail_on_missing_or_garbled_tables(tmp_path):
    write_ota(tmp_path)
    (tmp_path / "gm_0_3.txt").unlink()
    with pytest.raises(measure.MeasureError):
        model_bench.ota_figures(tmp_path, 30e-12)
    write_ota(tmp_path)
    path = tmp_path / "dc_1_2.txt"
    path.write_text(path.read_text().replace("3.000000000000e+00", "2.900000000000e+00", 1))
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_figures(tmp_path, 30e-12)
    write_ota(tmp_path)
    path = tmp_path / "dc_0_1.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [lines[5] + " 1.0"] + lines[6:]) + "\n")
    with pytest.raises(measure.MeasureError):
        model_bench.ota_figures(tmp_path, 30e-12)


def write_trim(folder, unit=185e-9, half=92.5e-9, step=1e-3):
    offsets = {"16": -0.75 * step, "17": -1.75 * step, "0": 15.25 * step, "31": -15.75 * step,
               "search": -0.25 * step}
    lines = []
    for case, offset in offsets.items():
        code = 16 if case == "search" else int(case)
        to_itrp = code * unit + (0.0 if case == "search" else half)
        lines += [f"offset_{case} = {offset:.6e}", f"itrp_{case} = {to_itrp:.6e}",
                  f"itrn_{case} = {31 * unit + half - to_itrp:.6e}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_trim_figures_of_a_known_dac(tmp_path):
    write_trim(tmp_path)
    figures = model_bench.trim_figures(tmp_path, 370e-6)
    assert figures["I_unit"] == pytest.approx(185e-9)
    assert figures["I_half"] == pytest.approx(92.5e-9)
    assert figures["V_step"] == pytest.approx(1e-3)
    assert figures["V_half"] == pytest.approx(0.5e-3)
    assert figures["V_step_model"] == pytest.approx(2 * 185e-9 / 370e-6)
    assert figures["V_range"] == pytest.approx(31e-3)


def test_trim_figures_fail_on_a_missing_value(tmp_path):
    write_trim(tmp_path)
    path = tmp_path / "run.log"
    path.write_text(path.read_text().replace("itrp_17", "itrp_18"))
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_figures(tmp_path, 370e-6)


WINDOWS = {"up_fast": (4e-6, 13.9e-6), "down_fast": (14e-6, 23.9e-6), "up_lp": (32e-6, 61.9e-6),
           "down_lp": (62e-6, 91.9e-6)}


def write_settling(folder, taus):
    time = numpy.arange(0, 92e-6, 5e-9)
    column = numpy.full(len(time), 0.3)
    for name, (start, end) in WINDOWS.items():
        low, high = (0.3, 3.0) if name.startswith("up") else (3.0, 0.3)
        inside = (time >= start) & (time <= end + 0.1e-6)
        column[inside] = high + (low - high) * numpy.exp(-(time[inside] - start) / taus[name])
    write_table(folder / "column.txt", ["time", "v(col)"], [time, column])
    lines = [f"{name}_{edge} = {value:.6e}" for name, window in WINDOWS.items()
             for edge, value in zip(("start", "end"), window)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_transistor_settling_of_known_steps(tmp_path):
    taus = {"up_fast": 0.4e-6, "down_fast": 0.5e-6, "up_lp": 2e-6, "down_lp": 2.5e-6}
    write_settling(tmp_path, taus)
    times, windows = model_bench.transistor_settling(tmp_path)
    for name, tau in taus.items():
        assert times[name] == pytest.approx(tau * math.log(2.7 / model.BAND), rel=2e-3)
    assert windows["up_lp"] == pytest.approx(29.9e-6)


def test_transistor_settling_fails_without_its_windows(tmp_path):
    write_settling(tmp_path, {"up_fast": 0.4e-6, "down_fast": 0.5e-6, "up_lp": 2e-6, "down_lp": 2.5e-6})
    path = tmp_path / "run.log"
    path.write_text(path.read_text().replace("down_lp_end", "down_lp_stop"))
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_settling(tmp_path)


def test_comparison_takes_the_larger_error_in_both_orders():
    transistor = {"up_fast": 2e-6, "down_fast": 2e-6, "up_lp": 15e-6, "down_lp": 16e-6}
    modelled = {"up_fast": 2.2e-6, "down_fast": 1.9e-6, "up_lp": 15e-6, "down_lp": 15.2e-6}
    figures = model_bench.comparison(transistor, modelled)
    assert figures["settle_err_fast_pct"] == pytest.approx(10.0)
    assert figures["settle_err_lp_pct"] == pytest.approx(5.0)
    modelled.update({"up_fast": 1.9e-6, "down_fast": 2.2e-6, "up_lp": 16.2e-6, "down_lp": 16e-6})
    figures = model_bench.comparison(transistor, modelled)
    assert figures["settle_err_fast_pct"] == pytest.approx(10.0)
    assert figures["settle_err_lp_pct"] == pytest.approx(8.0)
    assert figures["err_down_fast_pct"] == pytest.approx(10.0)


def test_disagreement_is_a_magnitude():
    assert model_bench.disagreement(1.8e-6, 2e-6) == pytest.approx(10.0)
    assert model_bench.disagreement(2.2e-6, 2e-6) == pytest.approx(10.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.disagreement(1e-6, 0.0)


# MISMATCH RECORD

def write_samples(folder, count, sigma_unit, sigma_common, seed=5, unit=0.2):
    rng = numpy.random.default_rng(seed)
    for sample in range(1, count + 1):
        common = 1 + sigma_common * rng.standard_normal()
        lines = ["low_mv = 0.1", "mid_mv = -0.2", "high_mv = 0.3"]
        for bit in range(model.BITS):
            units = unit * common * (1 + sigma_unit * rng.standard_normal(31))
            half = 0.5 * unit * common * (1 + sigma_unit * rng.standard_normal())
            group = float(numpy.sum(units[:1 << bit]))
            lines += [f"itrp_{bit}_ua = {group:.9e}", f"itrn_{bit}_ua = {float(numpy.sum(units[1 << bit:])) + half:.9e}"]
        run = folder / f"tt_sample_{sample}" / "run.log"
        run.parent.mkdir(parents=True)
        run.write_text("\n".join(lines) + "\n")


def test_unit_spread_of_known_samples(tmp_path):
    write_samples(tmp_path, 1500, 0.02, 0.01)
    samples = model_bench.sample_figures(tmp_path)
    assert len(samples) == 1500
    sigma_unit, sigma_common, unit = model_bench.unit_spread(samples)
    assert sigma_unit == pytest.approx(0.02, rel=0.1)
    assert sigma_common == pytest.approx(0.01, rel=0.1)
    assert unit == pytest.approx(0.2e-6, rel=0.01)


def test_samples_fail_on_a_missing_value(tmp_path):
    write_samples(tmp_path, 3, 0.02, 0.01)
    path = tmp_path / "tt_sample_2" / "run.log"
    path.write_text(path.read_text().replace("mid_mv", "middle_mv"))
    with pytest.raises(measure.MeasureError):
        model_bench.sample_figures(tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.sample_figures(tmp_path / "none")
