import math

import numpy
import pytest

from flushrail import measure, model, model_bench

# a nearly bare output node: one small section behind a small switch
BARE = ((100.0,), (10e-15,))
SMALL = 20e-15  # route and section together, F


def linear(gm=100e-6, C_out=10e-12, f_nd=1e12):
    return model.Amplifier(V_cm=(0.0, 3.3), Gm=(gm, gm), share_n=(0.0, 0.0), I_T=1.0, difference=0.0,
                           f_nd=f_nd, C_out=C_out, R_sw=100.0, C_route=10e-15)


def slewing(I_T, difference=0.0, share_n=0.0, Q_trn=0.0, gm=1e-3, t_gate=0.0):
    return model.Amplifier(V_cm=(0.0, 3.3), Gm=(gm, gm), share_n=(share_n, share_n), I_T=I_T,
                           difference=difference, f_nd=1e12, C_out=10e-12, R_sw=100.0, C_route=10e-15, Q_trn=Q_trn,
                           t_gate=t_gate)


def ramp_settling(tau, swing, band=model.BAND, edge=model.t_edge):
    """Closed form for one pole after a ramp input of length edge."""
    error = swing * tau / edge * (math.exp(edge / tau) - 1)
    return tau * math.log(error / band)


def ramp_rate(time, column, low, high):
    """Slope between 20% and 80% of a step."""
    swing = high - low
    order = numpy.argsort(column) if swing > 0 else numpy.argsort(-column)
    early = numpy.interp(0.2, (column[order] - low) / swing, time[order])
    late = numpy.interp(0.8, (column[order] - low) / swing, time[order])
    return 0.6 * abs(swing) / (late - early)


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


def test_small_step_settles_into_its_own_band():
    amplifier = linear()
    tau = (10e-12 + SMALL) / 100e-6
    found = model.settle_time(amplifier, 1.63, 1.67, 1e-6, load=BARE, band=model.SMALL_BAND)
    assert found == pytest.approx(ramp_settling(tau, 0.04, band=model.SMALL_BAND), rel=0.01)


def test_slew_limited_ramp():
    amplifier = slewing(10e-6)
    time, column = model.step_response(amplifier, 0.3, 3.0, 4e-6, load=BARE)
    assert ramp_rate(time, column, 0.3, 3.0) == pytest.approx(10e-6 / (10e-12 + SMALL), rel=0.01)


def test_slew_falls_as_fast_as_it_rises():
    amplifier = slewing(20e-6)
    time, rising = model.step_response(amplifier, 0.3, 3.0, 3e-6, load=BARE)
    _, falling = model.step_response(amplifier, 3.0, 0.3, 3e-6, load=BARE)
    assert numpy.allclose(rising - 0.3, 3.0 - falling, atol=1e-6)


def test_trim_difference_moves_the_slew_rates():
    # ITRP 4 uA above ITRN: the output sources I_T less it and sinks I_T plus it
    amplifier = slewing(20e-6, difference=4e-6)
    capacitance = 10e-12 + SMALL
    time, rising = model.step_response(amplifier, 0.3, 3.0, 4e-6, load=BARE)
    _, falling = model.step_response(amplifier, 3.0, 0.3, 4e-6, load=BARE)
    assert ramp_rate(time, rising, 0.3, 3.0) == pytest.approx(16e-6 / capacitance, rel=0.01)
    assert ramp_rate(time, falling, 3.0, 0.3) == pytest.approx(24e-6 / capacitance, rel=0.01)
    assert amplifier.I_source == pytest.approx(16e-6) and amplifier.I_sink == pytest.approx(24e-6)


def test_negative_difference_leaves_the_source_at_xmp6():
    # ITRN 4 uA above ITRP: XMP6 gives I_T at most, so only the sink current falls
    amplifier = slewing(20e-6, difference=-4e-6)
    capacitance = 10e-12 + SMALL
    time, rising = model.step_response(amplifier, 0.3, 3.0, 4e-6, load=BARE)
    _, falling = model.step_response(amplifier, 3.0, 0.3, 4e-6, load=BARE)
    assert ramp_rate(time, rising, 0.3, 3.0) == pytest.approx(20e-6 / capacitance, rel=0.01)
    assert ramp_rate(time, falling, 3.0, 0.3) == pytest.approx(16e-6 / capacitance, rel=0.01)
    assert amplifier.I_source == pytest.approx(20e-6) and amplifier.I_sink == pytest.approx(16e-6)


def test_difference_beyond_the_tail_fails():
    with pytest.raises(model.ModelError):
        model.step_response(slewing(20e-6, difference=21e-6), 0.3, 3.0, 1e-6, load=BARE)
    with pytest.raises(model.ModelError):
        slewing(20e-6, difference=-21e-6).balance(1.0)


def test_balance_is_the_trim_offset():
    amplifier = slewing(32e-6, difference=3.2e-6, gm=400e-6)
    assert amplifier.balance(1.0) == pytest.approx(32e-6 / 400e-6 * math.atanh(0.1))
    assert slewing(32e-6, difference=-3.2e-6, gm=400e-6).balance(1.0) == pytest.approx(-amplifier.balance(1.0))
    # the loop starts settled at that offset, output below the input for more on ITRP
    time, column = model.step_response(amplifier, 1.0, 1.0 + 0.1, 1e-6, start=0.5e-6, load=BARE)
    assert column[0] == pytest.approx(1.0 - amplifier.balance(1.0), abs=1e-9)
    assert column[-1] == pytest.approx(1.1 - amplifier.balance(1.1), abs=1e-4)


def test_itrn_charge_delays_only_the_rising_step():
    # the NMOS pair carries the whole tail, so XMN8 must turn off late in a rising step
    plain = slewing(20e-6, difference=-4e-6, share_n=1.0)
    charged = slewing(20e-6, difference=-4e-6, share_n=1.0, Q_trn=2e-12)
    rise = model.settle_time(plain, 0.3, 3.0, 4e-6, load=BARE)
    late = model.settle_time(charged, 0.3, 3.0, 4e-6, load=BARE)
    # ITRN gives its charge back at I_T less the difference, and no faster
    assert late - rise > 2e-12 / 16e-6
    assert late - rise < 3 * 2e-12 / 16e-6
    fall = model.settle_time(plain, 3.0, 0.3, 4e-6, load=BARE)
    assert model.settle_time(charged, 3.0, 0.3, 4e-6, load=BARE) == pytest.approx(fall, rel=1e-9)


def test_gate_recovery_holds_the_source_current_on():
    # the output keeps XMP6's current for t_gate after ITRN is back, so the column overshoots
    plain = slewing(20e-6, difference=-4e-6, share_n=1.0, gm=400e-6)
    late = slewing(20e-6, difference=-4e-6, share_n=1.0, gm=400e-6, t_gate=0.2e-6)
    time, column = model.step_response(plain, 0.3, 3.0, 4e-6, load=BARE)
    _, held = model.step_response(late, 0.3, 3.0, 4e-6, load=BARE)
    # at most 16 uA on 10 pF for 0.2 us, less as the pairs turn and XMP6's share falls
    assert numpy.max(column) - column[-1] < 0.01
    assert 0.03 < numpy.max(held) - held[-1] < 0.32
    assert model.settle_time(late, 0.3, 3.0, 4e-6, load=BARE) > model.settle_time(plain, 0.3, 3.0, 4e-6, load=BARE)
    assert model.settle_time(late, 3.0, 0.3, 4e-6, load=BARE) == pytest.approx(
        model.settle_time(plain, 3.0, 0.3, 4e-6, load=BARE), rel=1e-9)
    code16 = slewing(20e-6, difference=1e-6, share_n=1.0, gm=400e-6)
    code16.t_gate = 0.2e-6
    assert model.settle_time(code16, 0.3, 3.0, 4e-6, load=BARE) == pytest.approx(
        model.settle_time(slewing(20e-6, difference=1e-6, share_n=1.0, gm=400e-6), 0.3, 3.0, 4e-6, load=BARE))


def test_column_slows_the_settling_and_slew_rates_count_it():
    amplifier = model.Amplifier(V_cm=(0.0, 3.3), Gm=(400e-6, 400e-6), share_n=(0.0, 0.0), I_T=32e-6,
                                difference=4e-6, f_nd=30e6, C_out=1e-12, R_sw=200.0, C_route=0.2e-12)
    bare = model.settle_time(amplifier, 0.3, 3.0, 8e-6, load=BARE)
    loaded = model.settle_time(amplifier, 0.3, 3.0, 8e-6)
    assert loaded > 10 * bare
    rising, falling = model.slew_rates(amplifier)
    assert rising == pytest.approx(28e-6 / 31.2e-12)
    assert falling == pytest.approx(36e-6 / 31.2e-12)
    assert loaded == pytest.approx(2.7 / rising, rel=0.15)


def test_bad_column_fails():
    with pytest.raises(model.ModelError):
        model.network(linear(), ((333.0, 333.0), (10e-12,)))
    with pytest.raises(model.ModelError):
        model.network(linear(), ((333.0,), (0.0,)))


def test_currents_limit_at_the_tail_less_the_difference():
    amplifier = slewing(30e-6, difference=2e-6, share_n=0.5, gm=400e-6)
    wanted, top = amplifier.currents(1e-6, 1.0)
    assert wanted == pytest.approx(400e-12 - 2e-6, rel=1e-6)
    assert amplifier.currents(1.0, 1.0)[0] == pytest.approx(28e-6)
    wanted, top = amplifier.currents(-1.0, 1.0)
    assert wanted == pytest.approx(-32e-6)
    # XMP6 carries I_F less the NMOS pair's current on its side
    assert top == pytest.approx(15e-6)
    assert amplifier.currents(1.0, 1.0)[1] == pytest.approx(30e-6)


def test_deck_parameters_carry_the_bench_load():
    line = model.deck_parameters()
    assert line.startswith(".param ")
    values = dict(word.split("=") for word in line.split()[1:])
    assert float(values["r_in"]) == pytest.approx(model.R_in)
    assert float(values["c_col2"]) == pytest.approx(model.C_col[1])
    assert float(values["r_col3"]) == pytest.approx(model.R_col[2])
    assert float(values["margin"]) == pytest.approx(0.3) and float(values["small"]) == pytest.approx(0.04)
    assert model.full_levels(3.3) == pytest.approx((0.3, 3.0))
    assert model.small_levels(3.3) == pytest.approx((1.63, 1.67))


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


def one_pole_gain(A0=1e4, pole=1e4, low=1.0, high=1e8):
    frequency = numpy.logspace(math.log10(low), math.log10(high), 10 * round(math.log10(high / low)) + 1)
    return frequency, A0 / numpy.sqrt(1 + (frequency / pole) ** 2)


def test_one_pole_gain_gives_its_pole_back():
    A0, pole = model.open_loop_pole(*one_pole_gain())
    assert A0 == pytest.approx(1e4, rel=0.02)
    assert pole == pytest.approx(1e4, rel=0.02)


def test_white_noise_up_to_the_pole():
    frequency, gain = one_pole_gain(low=10.0)
    _, pole = model.open_loop_pole(frequency, gain)
    density = numpy.full(len(frequency), 10e-9)
    assert model.integrated_noise(frequency, density, high=pole) == pytest.approx(10e-9 * math.sqrt(1e4 - 10), rel=0.02)


def test_gain_that_never_falls_fails():
    frequency, gain = one_pole_gain(pole=1e10)
    with pytest.raises(model.ModelError, match="never falls"):
        model.open_loop_pole(frequency, gain)


def test_low_gain_fails():
    with pytest.raises(model.ModelError, match="not above"):
        model.open_loop_pole(*one_pole_gain(A0=50.0))


def test_pole_near_the_sweep_start_fails():
    with pytest.raises(model.ModelError, match="decade"):
        model.open_loop_pole(*one_pole_gain(low=3e3))


def test_garbled_gain_fails():
    frequency, gain = one_pole_gain()
    with pytest.raises(model.ModelError):
        model.open_loop_pole(frequency[::-1], gain)
    with pytest.raises(model.ModelError):
        model.open_loop_pole(frequency, gain[:-1])
    with pytest.raises(model.ModelError):
        model.open_loop_pole(frequency, numpy.where(frequency > 1e3, numpy.nan, gain))
    with pytest.raises(model.ModelError):
        model.open_loop_pole(frequency, -gain)
    with pytest.raises(model.ModelError):
        model.open_loop_pole([1.0], [1e4])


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
         "f_nd": {1: 20e6, 2: 25e6, 3: 15e6}, "C_out": {1: 0.8e-12, 2: 1.0e-12, 3: 1.2e-12}, "C_route": 0.25e-12,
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
    assert fast["C_out"]["mid"] == pytest.approx(1.0e-12, rel=1e-3)
    assert fast["C_route"]["high"] == pytest.approx(0.25e-12, rel=1e-3)
    assert fast["C_in"] == pytest.approx(0.5e-12, rel=1e-3)
    fast.update({"difference": {0: -6e-6, 16: 0.3e-6, 31: 6e-6}, "Q_trn": 2e-12, "t_gate": 0.2e-6})
    loop = model_bench.amplifier(fast, "high", 31)
    assert loop.R_sw == pytest.approx(200.0) and loop.C_out == pytest.approx(1.2e-12, rel=1e-3)
    assert loop.transconductance(3.0) == pytest.approx(450e-6)
    assert loop.I_T == pytest.approx(32e-6) and loop.difference == pytest.approx(6e-6)
    assert loop.share_n == pytest.approx(tuple(numpy.where(LEVELS > 1.8, 1.0, 0.0)))
    assert loop.Q_trn == pytest.approx(2e-12) and loop.t_gate == pytest.approx(0.2e-6)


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


def write_trim(folder, unit=185e-9, half=92.5e-9, step=1e-3, lp_share=1 / 6):
    """The trim deck's values in both ranges; in drive a code sends code units and the half unit
    to ITRP and the rest to ITRN."""
    offsets = {"16": -0.75 * step, "17": -1.75 * step, "0": 15.25 * step, "31": -15.75 * step,
               "search": -0.25 * step}
    lines = []
    for index, scale in ((1, 1.0), (0, lp_share)):
        for case, offset in offsets.items():
            code = 16 if case == "search" else int(case)
            to_itrp = scale * (code * unit + (0.0 if case == "search" else half))
            to_itrn = scale * (31 * unit + half) - to_itrp
            lines += [f"offset_{case}_{index} = {offset:.6e}", f"itrp_{case}_{index} = {to_itrp:.6e}",
                      f"itrn_{case}_{index} = {to_itrn:.6e}"]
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
    # code 0 leaves the half unit on ITRP and 31 units on ITRN, code 31 the reverse
    assert figures["difference"]["fast"][0] == pytest.approx(-30.5 * 185e-9)
    assert figures["difference"]["fast"][31] == pytest.approx(31.5 * 185e-9)
    assert figures["difference"]["fast"][16] == pytest.approx(1.5 * 185e-9)
    assert figures["difference"]["lp"][31] == pytest.approx(31.5 * 185e-9 / 6)


def test_trim_figures_fail_on_a_missing_value(tmp_path):
    write_trim(tmp_path)
    path = tmp_path / "run.log"
    path.write_text(path.read_text().replace("itrp_17_1", "itrp_18_1"))
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_figures(tmp_path, 370e-6)
    write_trim(tmp_path)
    path.write_text(path.read_text().replace("itrn_31_0", "itrn_30_0"))
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_figures(tmp_path, 370e-6)


WINDOWS = {"up_fast": (4e-6, 11.9e-6), "down_fast": (12e-6, 19.9e-6), "up_lp": (28e-6, 67.9e-6),
           "down_lp": (68e-6, 107.9e-6), "small_up_lp": (123e-6, 132.9e-6), "small_down_lp": (133e-6, 142.9e-6),
           "small_up_fast": (148e-6, 150.9e-6), "small_down_fast": (151e-6, 154e-6)}
VDD = 3.3


def write_settling(folder, taus):
    """One column table a code with exponential steps of known time constants."""
    time = numpy.arange(0, 154e-6 + 1e-12, 5e-9)
    low, high = model.full_levels(VDD)
    small_low, small_high = model.small_levels(VDD)
    for code in model_bench.CODES:
        column = numpy.full(len(time), low)
        for window, (start, end) in WINDOWS.items():
            if window.startswith("small") and code != model.MID_CODE:
                continue
            first, last = (small_low, small_high) if window.startswith("small") else (low, high)
            if "down" in window:
                first, last = last, first
            name = window + ("" if window.startswith("small") else f"_{code}")
            inside = time >= start
            column[inside] = last + (first - last) * numpy.exp(-(time[inside] - start) / taus[name])
        write_table(folder / f"column_{code}.txt", ["time", "v(col)"], [time, column])
    lines = [f"{name}_{edge} = {value:.6e}" for name, window in WINDOWS.items()
             for edge, value in zip(("start", "end"), window)]
    lines += [f"full_low = {low}", f"full_high = {high}", f"small_low = {small_low}", f"small_high = {small_high}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def known_taus():
    taus = {}
    for index, name in enumerate(model_bench.steps()):
        taus[name] = (0.1e-6 if "fast" in name else 0.5e-6) * (1 + 0.05 * index)
    return taus


def test_transistor_settling_of_known_steps(tmp_path):
    taus = known_taus()
    write_settling(tmp_path, taus)
    times, windows = model_bench.transistor_settling(tmp_path, VDD)
    assert sorted(times) == sorted(model_bench.steps())
    for name, tau in taus.items():
        band, swing = (model.SMALL_BAND, 0.04) if name.startswith("small") else (model.BAND, 2.7)
        assert times[name] == pytest.approx(tau * math.log(swing / band), rel=2e-3), name
    assert windows["up_lp_31"] == pytest.approx(39.9e-6)
    assert windows["small_down_fast"] == pytest.approx(3e-6)


def test_transistor_settling_fails_without_its_windows_or_levels(tmp_path):
    write_settling(tmp_path, known_taus())
    path = tmp_path / "run.log"
    text = path.read_text()
    path.write_text(text.replace("down_lp_end", "down_lp_stop"))
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_settling(tmp_path, VDD)
    path.write_text(text.replace("full_high = 3.0", "full_high = 2.9"))
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_settling(tmp_path, VDD)
    path.write_text(text)
    (tmp_path / "column_31.txt").unlink()
    with pytest.raises(measure.MeasureError):
        model_bench.transistor_settling(tmp_path, VDD)


def known_ranges(I_T=32e-6, gm=2e-3):
    """Both ranges of a fast, slew-limited ota with a known trim difference at each code."""
    ranges = {}
    for speed, scale in (("fast", 1.0), ("lp", 1 / 6)):
        places = {place: 1e-12 for place in model_bench.PLACES}
        ranges[speed] = {
            "V_cm": LEVELS, "Gm": numpy.full(len(LEVELS), gm * scale), "I_T": numpy.full(len(LEVELS), I_T * scale),
            "I_n": numpy.zeros(len(LEVELS)), "R_sw": numpy.full(len(LEVELS), 200.0), "C_in": 0.1e-12,
            "C_out": places, "C_route": {place: 0.2e-12 for place in places}, "f_nd": {place: 1e9 for place in places},
            "difference": {0: -6e-6 * scale, 16: 0.0, 31: 6e-6 * scale}, "Q_trn": 0.0, "t_gate": 0.0}
    return ranges


def test_model_settling_follows_the_slew_rate_at_each_code():
    windows = {name: (8e-6 if "fast" in name else 40e-6) for name in model_bench.steps() if "small" not in name}
    times = model_bench.model_settling(known_ranges(), windows, VDD)
    capacitance = 1.2e-12 + sum(model.C_col)
    for name, found in times.items():
        code, speed, edge, _ = model_bench.step_case(name)
        scale = 1.0 if speed == "fast" else 1 / 6
        difference = {0: -6e-6, 16: 0.0, 31: 6e-6}[code] * scale
        current = 32e-6 * scale - max(difference, 0.0) if edge == "up" else 32e-6 * scale + difference
        assert found == pytest.approx(2.7 * capacitance / current, rel=0.08), name
    # more on ITRP slows the rise and speeds the fall
    assert times["up_fast_31"] > times["up_fast_16"] == pytest.approx(times["up_fast_0"], rel=0.01)
    assert times["down_fast_31"] < times["down_fast_16"] < times["down_fast_0"]


def test_model_settling_of_a_small_step_follows_gm():
    ranges = known_ranges(I_T=1e-3, gm=200e-6)
    windows = {"small_up_fast": 3e-6, "small_down_fast": 3e-6}
    times = model_bench.model_settling(ranges, windows, VDD)
    # one pole at Gm over the whole load, with the column's own delay and the input edge on top
    tau = (1.2e-12 + sum(model.C_col)) / 200e-6
    for found in times.values():
        assert tau * math.log(0.04 / model.SMALL_BAND) < found < 1.25 * tau * math.log(0.04 / model.SMALL_BAND)
    loop = model_bench.amplifier(ranges["fast"], "mid")
    assert times["small_up_fast"] == pytest.approx(model.settle_time(loop, 1.63, 1.67, 3e-6, band=model.SMALL_BAND))


def test_comparison_takes_the_larger_error_over_codes_and_edges():
    transistor = {"up_fast_0": 2e-6, "down_fast_0": 2e-6, "up_fast_31": 2e-6, "down_fast_31": 2e-6,
                  "up_lp_0": 15e-6, "down_lp_0": 16e-6, "up_lp_31": 15e-6, "down_lp_31": 16e-6,
                  "small_up_fast": 1e-6, "small_down_fast": 1e-6}
    modelled = {"up_fast_0": 2.1e-6, "down_fast_0": 1.9e-6, "up_fast_31": 2e-6, "down_fast_31": 2.2e-6,
                "up_lp_0": 15e-6, "down_lp_0": 15.2e-6, "up_lp_31": 16.2e-6, "down_lp_31": 16e-6,
                "small_up_fast": 0.7e-6, "small_down_fast": 1.1e-6}
    figures = model_bench.comparison(transistor, modelled)
    assert figures["settle_err_fast_pct"] == pytest.approx(10.0)
    assert figures["settle_err_lp_pct"] == pytest.approx(8.0)
    assert figures["small_err_fast_pct"] == pytest.approx(30.0)
    assert figures["err_down_fast_31_pct"] == pytest.approx(10.0)
    assert figures["settle_up_lp_31_us"] == pytest.approx(15.0)
    assert figures["model_up_lp_31_us"] == pytest.approx(16.2)
    modelled["up_fast_0"] = 1.5e-6
    assert model_bench.comparison(transistor, modelled)["settle_err_fast_pct"] == pytest.approx(25.0)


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


# BLOCK FIGURES

def write_noise(folder, output=20e-9, referred=10e-9, corner=1e6, A0=1e4, pole=1e4):
    """A white output density at the column, a one-pole input-referred one at AOUT and a one-pole
    open-loop gain, as the noise deck writes them."""
    frequency = numpy.logspace(2, 8, 61)
    for index in (1, 0):
        write_table(folder / f"noise_{index}.txt", ["frequency", "onoise_spectrum"],
                    [frequency, numpy.full(len(frequency), output)])
        write_table(folder / f"search_{index}.txt", ["frequency", "inoise_spectrum"],
                    [frequency, referred / numpy.sqrt(1 + (frequency / corner) ** 2)])
        range_pole = pole if index else pole / 6
        write_table(folder / f"gain_{index}.txt", ["frequency", "gain"],
                    [frequency, A0 / numpy.sqrt(1 + (frequency / range_pole) ** 2)])


def test_noise_figures_of_known_spectra(tmp_path):
    write_noise(tmp_path)
    figures = model_bench.noise_figures(tmp_path)
    assert figures["open_loop_gain_fast_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["open_loop_pole_fast_khz"] == pytest.approx(10.0, rel=0.02)
    assert figures["open_loop_pole_lp_khz"] == pytest.approx(10.0 / 6, rel=0.02)
    assert figures["noise_fast_uv"] == pytest.approx(20e-3 * math.sqrt(1e8 - 1e2), rel=1e-3)
    # the search's band ends at the open-loop pole, where the referred density is still white
    assert figures["noise_search_fast_uv"] == pytest.approx(10e-3 * math.sqrt(1e4 - 1e2), rel=0.02)
    assert figures["noise_search_lp_uv"] == pytest.approx(10e-3 * math.sqrt(1e4 / 6 - 1e2), rel=0.02)


def test_noise_figures_fail_on_a_bad_gain_table(tmp_path):
    write_noise(tmp_path, pole=1e9)
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_figures(tmp_path)
    write_noise(tmp_path, A0=50.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_figures(tmp_path)
    write_noise(tmp_path)
    path = tmp_path / "gain_1.txt"
    path.write_text(path.read_text().replace("gain", "gains", 1))
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_figures(tmp_path)


def write_charge(folder, capacitance=0.6e-12, rate=2.75e6, itrp=0.35, itrn=3.1, gate=0.2e-6, hold=10e-6, tails=None):
    """The charge deck's tables: the ITRN ramp, a static current plus C dV/dt down then up, and
    after ITRN's drop a current that steps by I_T / 2 once the gate is back."""
    tails = tails or TAILS
    time = numpy.linspace(0, 2.1e-6, 2101)
    top, bottom = 3.2, 3.2 - rate * 1e-6
    force = numpy.where(time < 0.1e-6, top, numpy.where(time < 1.1e-6, top - rate * (time - 0.1e-6),
                                                         bottom + rate * (time - 1.1e-6)))
    static = 5e-6 - 1e-6 * force
    slope = numpy.where(time < 0.1e-6, 0.0, numpy.where(time < 1.1e-6, -rate, rate))
    steps = numpy.linspace(0, hold + 5e-6, 3001)
    lines = [f"hold = {hold}"]
    for index, tail in ((1, tails["fast"]), (0, tails["lp"])):
        write_table(folder / f"ramp_{index}.txt", ["time", "v(force)", "i(vforce)"],
                    [time, force, static - capacitance * slope])
        back = hold + gate * (1 if index else 6)
        current = -1e-6 - 0.5 * tail * numpy.clip((steps - back) / 20e-9, 0.0, 1.0)
        write_table(folder / f"gate_{index}.txt", ["time", "i(vstep)"], [steps, current])
        lines += [f"itrn_free_{index} = {itrn}", f"itrp_free_{index} = {itrp}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


TAILS = {"fast": 32e-6, "lp": 32e-6 / 6}


def test_charge_of_a_known_node(tmp_path):
    write_charge(tmp_path)
    charges, gates = model_bench.charge_figures(tmp_path, TAILS)
    assert charges["fast"] == pytest.approx(0.6e-12 * (3.1 - 0.35), rel=0.01)
    # a quarter of I_T is half of the 20 ns rise past the gate's return
    assert gates["fast"] == pytest.approx(0.2e-6 + 10e-9, abs=4e-9)
    assert gates["lp"] == pytest.approx(1.2e-6 + 10e-9, abs=4e-9)
    write_charge(tmp_path, itrp=3.2, itrn=3.1)
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_figures(tmp_path, TAILS)
    write_charge(tmp_path, capacitance=-0.6e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_figures(tmp_path, TAILS)
    write_charge(tmp_path, gate=2e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_figures(tmp_path, TAILS)


def test_block_figures_of_known_blocks(tmp_path):
    folders = {name: tmp_path / name for name in ("ota", "trim", "noise", "charge")}
    for folder in folders.values():
        folder.mkdir()
    write_ota(folders["ota"])
    write_trim(folders["trim"])
    write_noise(folders["noise"])
    write_charge(folders["charge"], tails={"fast": 32e-6, "lp": 32e-6})
    ranges, figures = model_bench.block_figures(*folders.values())
    assert figures["i_t_fast_ua"] == pytest.approx(32.0)
    assert figures["q_trn_fast_pc"] == pytest.approx(0.6 * 2.75, rel=0.01)
    assert figures["t_gate_fast_us"] == pytest.approx(0.21, abs=0.004)
    assert figures["trim_difference_fast_0_ua"] == pytest.approx(-30.5 * 0.185)
    assert figures["trim_difference_lp_31_ua"] == pytest.approx(31.5 * 0.185 / 6)
    load = 1.0e-12 + 0.25e-12 + sum(model.C_col)
    assert figures["slew_up_fast_31_v_per_us"] == pytest.approx(1e-6 * (32e-6 - 31.5 * 185e-9) / load, rel=1e-3)
    assert figures["slew_down_fast_31_v_per_us"] == pytest.approx(1e-6 * (32e-6 + 31.5 * 185e-9) / load, rel=1e-3)
    assert figures["slew_up_fast_0_v_per_us"] == pytest.approx(1e-6 * 32e-6 / load, rel=1e-3)
    assert figures["slew_down_fast_0_v_per_us"] == pytest.approx(1e-6 * (32e-6 - 30.5 * 185e-9) / load, rel=1e-3)
    assert figures["gm_fast_low_us"] == pytest.approx(400.0)
    assert figures["gm_fast_high_us"] == pytest.approx(450.0)
    assert figures["c_out_fast_mid_pf"] == pytest.approx(1.0, rel=1e-3)
    assert figures["open_loop_pole_fast_khz"] == pytest.approx(10.0, rel=0.02)
    # the DAC's mid-code share, 1.5 units more on ITRP, is taken out of each rail's offset
    assert figures["os_trim_low_mv"] == pytest.approx(-1e3 * 1.5 * 185e-9 / 400e-6)
    assert figures["os_pair_p_mv"] == pytest.approx(-0.7 + 1e3 * 1.5 * 185e-9 / 400e-6)
    assert figures["os_pair_n_mv"] == pytest.approx(-0.7 + 1e3 * 1.5 * 185e-9 / 450e-6)
    assert figures["v_step_mv"] == pytest.approx(1.0)
    assert ranges["lp"]["difference"][16] == pytest.approx(1.5 * 185e-9 / 6)


# MISMATCH RECORD AND TRIM SAMPLES

def test_offset_across_range_of_known_draws(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "RECORD", tmp_path)
    folder = tmp_path / "blocks/spec/model/tt/ota"
    folder.mkdir(parents=True)
    write_ota(folder)
    result = {"V_os_n": numpy.array([1e-3, -1e-3]), "V_os_p": numpy.array([-2e-3, 0.5e-3]),
              "I_trim": numpy.array([0.0, 80e-9])}
    lines = model_bench.offset_across_range(result, {"gm_over_i_n_per_v": 14.0, "gm_over_i_p_per_v": 12.5})
    table = numpy.loadtxt(tmp_path / "offset_across.txt")
    assert len(lines) == 2 + len(LEVELS) and len(table) == len(LEVELS)
    # PMOS pair alone up to 1.8 V, NMOS pair alone above, and the trim current over the whole Gm
    low, high = table[0], table[-1]
    assert low[0] == pytest.approx(0.3)
    assert low[1] == pytest.approx(numpy.mean([-2e-3, 0.5e-3 + 80e-9 / 400e-6]))
    assert high[1] == pytest.approx(numpy.mean([1e-3, -1e-3 + 80e-9 / 450e-6]))
    assert high[5] == pytest.approx(1e-3)
    assert "| 0.30 | 0.000 |" in lines[2] and "| 3.00 | 1.000 |" in lines[-1]


def write_trim_samples(run, offsets):
    for seed, values in enumerate(offsets, start=1):
        folder = run / "spec/trim" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        lines = [f"{figure}_signed_mv = {value}" for figure, value in zip(model_bench.TRIM_FIGURES.values(), values)]
        (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_trim_samples_keep_their_signs(tmp_path):
    write_trim_samples(tmp_path, [(4.0, -0.5, 0.25, -1.0), (-3.0, 0.5, -0.75, 1.25)])
    samples = model_bench.trim_samples(tmp_path)
    assert numpy.allclose(samples["untrimmed"], [4e-3, -3e-3])
    assert numpy.allclose(samples["trimmed"], [-0.5e-3, 0.5e-3])
    assert numpy.allclose(samples["rail_low"], [0.25e-3, -0.75e-3])
    assert numpy.allclose(samples["rail_high"], [-1e-3, 1.25e-3])


def test_trim_samples_fail_when_missing(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_samples(tmp_path)
    write_trim_samples(tmp_path, [(4.0, -0.5, 0.25)])
    with pytest.raises(measure.MeasureError):
        model_bench.trim_samples(tmp_path)
