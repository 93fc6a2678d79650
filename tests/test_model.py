import math
import pathlib
import shutil
import statistics

import numpy
import pytest

from flushrail import measure, model, model_bench

def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 absolute floor, which would swallow farads and amperes."""
    return pytest.approx(expected, rel=rel, abs=abs)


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
    assert found == approx(ramp_settling(tau, 2.7), rel=0.01)


def test_single_pole_falls_as_it_rises():
    amplifier = linear(gm=50e-6)
    rise = model.settle_time(amplifier, 0.3, 3.0, 4e-6, load=BARE)
    fall = model.settle_time(amplifier, 3.0, 0.3, 4e-6, load=BARE)
    assert fall == approx(rise, rel=1e-3)
    assert rise == approx(ramp_settling((10e-12 + SMALL) / 50e-6, 2.7), rel=0.01)


def test_small_step_settles_into_its_own_band():
    amplifier = linear()
    tau = (10e-12 + SMALL) / 100e-6
    found = model.settle_time(amplifier, 1.63, 1.67, 1e-6, load=BARE, band=model.SMALL_BAND)
    assert found == approx(ramp_settling(tau, 0.04, band=model.SMALL_BAND), rel=0.01)


def test_slew_limited_ramp():
    amplifier = slewing(10e-6)
    time, column = model.step_response(amplifier, 0.3, 3.0, 4e-6, load=BARE)
    assert ramp_rate(time, column, 0.3, 3.0) == approx(10e-6 / (10e-12 + SMALL), rel=0.01)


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
    assert ramp_rate(time, rising, 0.3, 3.0) == approx(16e-6 / capacitance, rel=0.01)
    assert ramp_rate(time, falling, 3.0, 0.3) == approx(24e-6 / capacitance, rel=0.01)
    assert amplifier.I_source == approx(16e-6) and amplifier.I_sink == approx(24e-6)


def test_negative_difference_leaves_the_source_at_xmp6():
    # ITRN 4 uA above ITRP: XMP6 gives I_T at most, so only the sink current falls
    amplifier = slewing(20e-6, difference=-4e-6)
    capacitance = 10e-12 + SMALL
    time, rising = model.step_response(amplifier, 0.3, 3.0, 4e-6, load=BARE)
    _, falling = model.step_response(amplifier, 3.0, 0.3, 4e-6, load=BARE)
    assert ramp_rate(time, rising, 0.3, 3.0) == approx(20e-6 / capacitance, rel=0.01)
    assert ramp_rate(time, falling, 3.0, 0.3) == approx(16e-6 / capacitance, rel=0.01)
    assert amplifier.I_source == approx(20e-6) and amplifier.I_sink == approx(16e-6)


def test_difference_beyond_the_tail_fails():
    with pytest.raises(model.ModelError):
        model.step_response(slewing(20e-6, difference=21e-6), 0.3, 3.0, 1e-6, load=BARE)
    with pytest.raises(model.ModelError):
        slewing(20e-6, difference=-21e-6).balance(1.0)


def test_balance_is_the_trim_offset():
    amplifier = slewing(32e-6, difference=3.2e-6, gm=400e-6)
    assert amplifier.balance(1.0) == approx(32e-6 / 400e-6 * math.atanh(0.1))
    assert slewing(32e-6, difference=-3.2e-6, gm=400e-6).balance(1.0) == approx(-amplifier.balance(1.0))
    # the loop starts settled at that offset, output below the input for more on ITRP
    time, column = model.step_response(amplifier, 1.0, 1.0 + 0.1, 1e-6, start=0.5e-6, load=BARE)
    assert column[0] == approx(1.0 - amplifier.balance(1.0), abs=1e-9)
    assert column[-1] == approx(1.1 - amplifier.balance(1.1), abs=1e-4)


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
    assert model.settle_time(charged, 3.0, 0.3, 4e-6, load=BARE) == approx(fall, rel=1e-9)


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
    assert model.settle_time(late, 3.0, 0.3, 4e-6, load=BARE) == approx(
        model.settle_time(plain, 3.0, 0.3, 4e-6, load=BARE), rel=1e-9)
    code16 = slewing(20e-6, difference=1e-6, share_n=1.0, gm=400e-6)
    code16.t_gate = 0.2e-6
    assert model.settle_time(code16, 0.3, 3.0, 4e-6, load=BARE) == approx(
        model.settle_time(slewing(20e-6, difference=1e-6, share_n=1.0, gm=400e-6), 0.3, 3.0, 4e-6, load=BARE))


def test_column_slows_the_settling_and_slew_rates_count_it():
    amplifier = model.Amplifier(V_cm=(0.0, 3.3), Gm=(400e-6, 400e-6), share_n=(0.0, 0.0), I_T=32e-6,
                                difference=4e-6, f_nd=30e6, C_out=1e-12, R_sw=200.0, C_route=0.2e-12)
    bare = model.settle_time(amplifier, 0.3, 3.0, 8e-6, load=BARE)
    loaded = model.settle_time(amplifier, 0.3, 3.0, 8e-6)
    assert loaded > 10 * bare
    rising, falling = model.slew_rates(amplifier)
    assert rising == approx(28e-6 / 31.2e-12)
    assert falling == approx(36e-6 / 31.2e-12)
    assert loaded == approx(2.7 / rising, rel=0.15)


def test_bad_column_fails():
    with pytest.raises(model.ModelError):
        model.network(linear(), ((333.0, 333.0), (10e-12,)))
    with pytest.raises(model.ModelError):
        model.network(linear(), ((333.0,), (0.0,)))


def test_currents_limit_at_the_tail_less_the_difference():
    amplifier = slewing(30e-6, difference=2e-6, share_n=0.5, gm=400e-6)
    wanted, top = amplifier.currents(1e-6, 1.0)
    assert wanted == approx(400e-12 - 2e-6, rel=1e-6)
    assert amplifier.currents(1.0, 1.0)[0] == approx(28e-6)
    wanted, top = amplifier.currents(-1.0, 1.0)
    assert wanted == approx(-32e-6)
    # XMP6 carries I_F less the NMOS pair's current on its side
    assert top == approx(15e-6)
    assert amplifier.currents(1.0, 1.0)[1] == approx(30e-6)


def test_deck_parameters_carry_the_bench_load():
    line = model.deck_parameters()
    assert line.startswith(".param ")
    values = dict(word.split("=") for word in line.split()[1:])
    assert float(values["r_in"]) == approx(model.R_in)
    assert float(values["c_col2"]) == approx(model.C_col[1])
    assert float(values["r_col3"]) == approx(model.R_col[2])
    assert float(values["margin"]) == approx(0.3) and float(values["small"]) == approx(0.04)
    assert model.full_levels(3.3) == approx((0.3, 3.0))
    assert model.small_levels(3.3) == approx((1.63, 1.67))


# OFFSET AND TRIM

def test_weighted_offset_at_the_rails():
    # PMOS pair alone at 0.3 V, NMOS pair alone at VDD - 0.3 V, unequal offsets in both orders
    assert model.offset(2e-3, -1e-3, 0.0, 400e-6) == approx(-1e-3)
    assert model.offset(2e-3, -1e-3, 450e-6, 0.0) == approx(2e-3)
    assert model.offset(-1e-3, 2e-3, 0.0, 400e-6) == approx(2e-3)
    assert model.offset(-1e-3, 2e-3, 450e-6, 0.0) == approx(-1e-3)


def test_weighted_offset_between_the_rails():
    assert model.offset(2e-3, -1e-3, 300e-6, 100e-6) == approx((3 * 2e-3 - 1e-3) / 4)
    with pytest.raises(model.ModelError):
        model.offset(1e-3, 1e-3, 0.0, 0.0)


def test_pair_transconductances_follow_the_currents():
    gm_n, gm_p = model.pair_transconductances(8e-6, 24e-6, 13.0, 11.0)
    assert gm_n == approx(104e-6)
    assert gm_p == approx(264e-6)


def nominal_trim():
    return model.Trim.nominal(185e-9, 92.5e-9, 372e-6)


def test_trim_step_and_half_step():
    trim = nominal_trim()
    assert trim.V_step == approx(2 * 185e-9 / 372e-6)
    assert trim.voltage(16) - trim.voltage(17) == approx(trim.V_step)
    assert trim.voltage(16, search=True) - trim.voltage(16) == approx(trim.V_step / 2)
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
    assert numpy.std(result["untrimmed"]) == approx(math.sqrt(0.5e-6), rel=0.15)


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
    assert model.integrated_noise(frequency, density) == approx(10e-9 * math.sqrt(1e6 - 1), rel=1e-6)
    assert model.integrated_noise(frequency, density, high=1e4) == approx(10e-9 * math.sqrt(1e4 - 1), rel=1e-6)


def test_one_pole_noise_integrates_to_its_noise_bandwidth():
    frequency = numpy.logspace(0, 9, 451)
    corner = 1e4
    density = 1e-8 / numpy.sqrt(1 + (frequency / corner) ** 2)
    assert model.integrated_noise(frequency, density) == approx(1e-8 * math.sqrt(math.pi / 2 * corner), rel=0.01)


def test_garbled_noise_fails():
    with pytest.raises(model.ModelError):
        model.integrated_noise([1.0, 10.0, 5.0], [1e-9, 1e-9, 1e-9])
    with pytest.raises(model.ModelError):
        model.integrated_noise([1.0], [1e-9])
    with pytest.raises(model.ModelError):
        model.integrated_noise([1.0, 10.0], [1e-9, 1e-9], high=100.0)


def sinc_squared_integral(frequency, T_bit=model.T_BIT):
    """Integral of sinc^2(pi f T_bit) from 0 to frequency: (Si(2 pi f T) - sin^2(pi f T) / (pi f T)) / (pi T)."""
    x = math.pi * frequency * T_bit
    y = 2 * x
    si = sum((-1) ** k * y ** (2 * k + 1) / ((2 * k + 1) * math.factorial(2 * k + 1)) for k in range(40))
    return (si - math.sin(x) ** 2 / x) / (math.pi * T_bit)


def test_decision_weight_is_sinc_squared():
    T = model.T_BIT
    assert model.decision_weight(0.0) == approx(1.0)
    assert model.decision_weight(1 / T) == approx(0.0, abs=1e-30)
    assert model.decision_weight(0.5 / T) == approx((2 / math.pi) ** 2)
    assert model.decision_weight(1.5 / T) == approx((2 / (3 * math.pi)) ** 2)
    assert model.decision_weight(0.5e6, T_bit=1e-6) == approx((2 / math.pi) ** 2)
    assert model.T_BIT == approx(16e-6) and model.T_SEARCH == approx(100e-6)
    assert model.held_band() == approx(1e4)
    assert model.held_band(50e-6) == approx(2e4)


def test_white_noise_through_a_decision():
    # the whole of sinc^2 integrates to 1 / (2 T_bit), split at 1 / T_search
    frequency = numpy.logspace(-2, 8, 101)
    density = numpy.full(len(frequency), 10e-9)
    decision = model_bench.decision_noise(frequency, density, 1e4, math.inf)
    held = model_bench.decision_noise(frequency, density, 1e-2, 1e4)
    assert decision ** 2 + held ** 2 == approx(1e-16 / (2 * model.T_BIT), rel=5e-4)
    assert held == approx(10e-9 * math.sqrt(sinc_squared_integral(1e4) - sinc_squared_integral(1e-2)), rel=1e-3)
    assert decision == approx(10e-9 * math.sqrt(1 / (2 * model.T_BIT) - sinc_squared_integral(1e4)), rel=1e-3)
    # a decision twice as long halves the power above 1 / T_search, nearly
    longer = model_bench.decision_noise(frequency, density, 1e4, math.inf, T_bit=32e-6)
    assert longer == approx(10e-9 * math.sqrt(1 / 64e-6 - sinc_squared_integral(1e4, 32e-6)), rel=1e-3)


def test_flicker_noise_held_over_a_search():
    # K^2 / f from 0.01 Hz to 1 / T_search, where sinc^2 stays near 1: K^2 ln(1e6), less 2.8 %
    frequency = numpy.logspace(-2, 8, 101)
    density = 1e-6 / numpy.sqrt(frequency)
    held = model_bench.decision_noise(frequency, density, 1e-2, 1e4)
    assert held == approx(1e-6 * math.sqrt(math.log(1e6)), rel=0.02)
    assert held < 1e-6 * math.sqrt(math.log(1e6))
    decision = model_bench.decision_noise(frequency, density, 1e4, math.inf)
    assert 0.2 * held < decision < 0.5 * held


def test_decision_noise_fails_on_a_short_or_garbled_sweep():
    frequency = numpy.logspace(-2, 6, 81)
    density = numpy.full(len(frequency), 10e-9)
    with pytest.raises(model.ModelError, match="ends"):
        model_bench.decision_noise(frequency, density, 1e4, math.inf)
    frequency = numpy.logspace(-2, 8, 101)
    density = numpy.full(len(frequency), 10e-9)
    with pytest.raises(model.ModelError):
        model_bench.decision_noise(frequency[::-1], density, 1e4, math.inf)
    with pytest.raises(model.ModelError):
        model_bench.decision_noise(frequency, density[:-1], 1e4, math.inf)
    with pytest.raises(model.ModelError):
        model_bench.decision_noise(frequency, numpy.where(frequency > 1e3, numpy.nan, density), 1e4, math.inf)
    with pytest.raises(model.ModelError):
        model_bench.decision_noise(frequency, density, 1e-3, 1e4)


def one_pole_gain(A0=1e4, pole=1e4, low=1.0, high=1e8):
    frequency = numpy.logspace(math.log10(low), math.log10(high), 10 * round(math.log10(high / low)) + 1)
    return frequency, A0 / numpy.sqrt(1 + (frequency / pole) ** 2)


def test_one_pole_gain_gives_its_pole_back():
    A0, pole = model.open_loop_pole(*one_pole_gain())
    assert A0 == approx(1e4, rel=0.02)
    assert pole == approx(1e4, rel=0.02)


def test_white_noise_up_to_the_pole():
    frequency, gain = one_pole_gain(low=10.0)
    _, pole = model.open_loop_pole(frequency, gain)
    density = numpy.full(len(frequency), 10e-9)
    assert model.integrated_noise(frequency, density, high=pole) == approx(10e-9 * math.sqrt(1e4 - 10), rel=0.02)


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
         "f_nd": {1: 20e6, 2: 25e6, 3: 15e6}, "C_out": {1: 0.8e-12, 2: 1.0e-12, 3: 1.2e-12},
         "C_route": {1: 0.25e-12, 2: 0.3e-12, 3: 0.35e-12},
         "C_in": 0.5e-12, "feedback": 2e-9}


def known_gm(level):
    return numpy.where(level > 1.8, KNOWN["Gm_high"], KNOWN["Gm_low"])


def write_table(path, names, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def complex_columns(values):
    return [numpy.real(values), numpy.imag(values)]


def write_ota(folder, share=None):
    """Tables of an ota with known figures; share is the NMOS pair's share of I_T at each level,
    by default the PMOS pair alone up to 1.8 V and the NMOS pair alone above."""
    share = numpy.where(LEVELS > 1.8, 1.0, 0.0) if share is None else share
    for index in (1, 0):
        gm = known_gm(LEVELS)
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
                        [FREQUENCY] + complex_columns(output) + complex_columns(-omega * KNOWN["C_route"][place])
                        + complex_columns(inn))


def test_ota_figures_of_a_known_ota(tmp_path):
    write_ota(tmp_path)
    ranges = model_bench.ota_figures(tmp_path, 30e-12)
    fast = ranges["fast"]
    assert fast["Gm"][0] == approx(400e-6)
    assert fast["Gm"][-1] == approx(450e-6)
    assert numpy.allclose(fast["V_os"], -0.7e-3)
    assert numpy.allclose(fast["R_sw"], 200.0)
    assert fast["I_n"][0] == approx(0.0) and fast["I_p"][0] == approx(32e-6)
    assert fast["I_n"][-1] == approx(32e-6) and fast["I_p"][-1] == approx(0.0)
    assert fast["f_nd"]["low"] == approx(20e6, rel=0.02)
    assert fast["f_nd"]["high"] == approx(15e6, rel=0.02)
    assert fast["C_out"]["low"] == approx(0.8e-12, rel=1e-3)
    assert fast["C_out"]["high"] == approx(1.2e-12, rel=1e-3)
    assert fast["C_out"]["mid"] == approx(1.0e-12, rel=1e-3)
    assert fast["C_route"]["high"] == approx(0.35e-12, rel=1e-3)
    assert fast["C_route"]["low"] == approx(0.25e-12, rel=1e-3)
    assert fast["f_nd"]["mid"] == approx(25e6, rel=0.02)
    assert fast["C_in"] == approx(0.5e-12, rel=1e-3)
    fast.update({"difference": {0: -6e-6, 16: 0.3e-6, 31: 6e-6}, "Q_trn": 2e-12, "t_gate": 0.2e-6})
    loop = model_bench.amplifier(fast, "high", 31)
    assert loop.R_sw == approx(200.0) and loop.C_out == approx(1.2e-12, rel=1e-3)
    assert loop.transconductance(3.0) == approx(450e-6)
    assert loop.I_T == approx(32e-6) and loop.difference == approx(6e-6)
    assert loop.share_n == approx(tuple(numpy.where(LEVELS > 1.8, 1.0, 0.0)))
    assert loop.Q_trn == approx(2e-12) and loop.t_gate == approx(0.2e-6)
    assert loop.f_nd == approx(15e6, rel=0.02) and loop.C_route == approx(0.35e-12, rel=1e-3)
    assert loop.C_in == approx(0.5e-12, rel=1e-3)
    low = model_bench.amplifier(fast, "low", 0)
    assert low.f_nd == approx(20e6, rel=0.02) and low.C_out == approx(0.8e-12, rel=1e-3)
    assert low.C_route == approx(0.25e-12, rel=1e-3) and low.difference == approx(-6e-6)
    assert low.R_sw == approx(200.0) and low.transconductance(0.3) == approx(400e-6)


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
    assert figures["I_unit"] == approx(185e-9)
    assert figures["I_half"] == approx(92.5e-9)
    assert figures["V_step"] == approx(1e-3)
    assert figures["V_half"] == approx(0.5e-3)
    assert figures["V_step_model"] == approx(2 * 185e-9 / 370e-6)
    assert figures["V_range"] == approx(31e-3)
    # code 0 leaves the half unit on ITRP and 31 units on ITRN, code 31 the reverse
    assert figures["difference"]["fast"][0] == approx(-30.5 * 185e-9)
    assert figures["difference"]["fast"][31] == approx(31.5 * 185e-9)
    assert figures["difference"]["fast"][16] == approx(1.5 * 185e-9)
    assert figures["difference"]["lp"][31] == approx(31.5 * 185e-9 / 6)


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
        assert times[name] == approx(tau * math.log(swing / band), rel=2e-3), name
    assert windows["up_lp_31"] == approx(39.9e-6)
    assert windows["small_down_fast"] == approx(3e-6)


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
        assert found == approx(2.7 * capacitance / current, rel=0.08), name
    # more on ITRP slows the rise and speeds the fall
    assert times["up_fast_31"] > times["up_fast_16"] == approx(times["up_fast_0"], rel=0.01)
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
    assert times["small_up_fast"] == approx(model.settle_time(loop, 1.63, 1.67, 3e-6, band=model.SMALL_BAND))


def test_comparison_takes_the_larger_error_over_codes_and_edges():
    transistor = {"up_fast_0": 2e-6, "down_fast_0": 2e-6, "up_fast_31": 2e-6, "down_fast_31": 2e-6,
                  "up_lp_0": 15e-6, "down_lp_0": 16e-6, "up_lp_31": 15e-6, "down_lp_31": 16e-6,
                  "small_up_fast": 1e-6, "small_down_fast": 1e-6}
    modelled = {"up_fast_0": 2.1e-6, "down_fast_0": 1.9e-6, "up_fast_31": 2e-6, "down_fast_31": 2.2e-6,
                "up_lp_0": 15e-6, "down_lp_0": 15.2e-6, "up_lp_31": 16.2e-6, "down_lp_31": 16e-6,
                "small_up_fast": 0.7e-6, "small_down_fast": 1.1e-6}
    figures = model_bench.comparison(transistor, modelled)
    assert figures["settle_err_fast_pct"] == approx(10.0)
    assert figures["settle_err_lp_pct"] == approx(8.0)
    assert figures["small_err_fast_pct"] == approx(30.0)
    assert figures["err_down_fast_31_pct"] == approx(10.0)
    assert figures["settle_up_lp_31_us"] == approx(15.0)
    assert figures["model_up_lp_31_us"] == approx(16.2)
    modelled["up_fast_0"] = 1.5e-6
    assert model_bench.comparison(transistor, modelled)["settle_err_fast_pct"] == approx(25.0)


def test_disagreement_is_a_magnitude():
    assert model_bench.disagreement(1.8e-6, 2e-6) == approx(10.0)
    assert model_bench.disagreement(2.2e-6, 2e-6) == approx(10.0)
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
    assert sigma_unit == approx(0.02, rel=0.1)
    assert sigma_common == approx(0.01, rel=0.1)
    assert unit == approx(0.2e-6, rel=0.01)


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
    assert figures["open_loop_gain_fast_db"] == approx(80.0, abs=0.01)
    assert figures["open_loop_pole_fast_khz"] == approx(10.0, rel=0.02)
    assert figures["open_loop_pole_lp_khz"] == approx(10.0 / 6, rel=0.02)
    assert figures["noise_fast_uv"] == approx(20e-3 * math.sqrt(1e8 - 1e2), rel=1e-3)
    # 10 nV/sqrt(Hz) through sinc^2 from 1 / T_search up, and from the sweep's 100 Hz up to it. The
    # density falls above 1 MHz, which takes 0.7 % off the decision's figure.
    decision = 10e-9 * math.sqrt(1 / (2 * model.T_BIT) - sinc_squared_integral(1 / model.T_SEARCH))
    held = 10e-9 * math.sqrt(sinc_squared_integral(1 / model.T_SEARCH) - sinc_squared_integral(1e2))
    for speed in ("fast", "lp"):
        assert figures[f"noise_decision_{speed}_uv"] == approx(1e6 * decision, rel=0.01)
        assert figures[f"noise_held_{speed}_uv"] == approx(1e6 * held, rel=2e-3)


def test_noise_figures_fail_on_a_bad_gain_table(tmp_path):
    # a comparator that no longer integrates over a decision
    write_noise(tmp_path, pole=2e5)
    with pytest.raises(model_bench.BenchError, match="integrate"):
        model_bench.noise_figures(tmp_path)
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
    assert charges["fast"] == approx(0.6e-12 * (3.1 - 0.35), rel=0.01)
    # a quarter of I_T is half of the 20 ns rise past the gate's return
    assert gates["fast"] == approx(0.2e-6 + 10e-9, abs=4e-9)
    assert gates["lp"] == approx(1.2e-6 + 10e-9, abs=4e-9)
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
    assert figures["i_t_fast_ua"] == approx(32.0)
    assert figures["q_trn_fast_pc"] == approx(0.6 * 2.75, rel=0.01)
    assert figures["t_gate_fast_us"] == approx(0.21, abs=0.004)
    assert figures["trim_difference_fast_0_ua"] == approx(-30.5 * 0.185)
    assert figures["trim_difference_lp_31_ua"] == approx(31.5 * 0.185 / 6)
    load = 1.0e-12 + 0.3e-12 + sum(model.C_col)
    assert figures["slew_up_fast_31_v_per_us"] == approx(1e-6 * (32e-6 - 31.5 * 185e-9) / load, rel=1e-3)
    assert figures["slew_down_fast_31_v_per_us"] == approx(1e-6 * (32e-6 + 31.5 * 185e-9) / load, rel=1e-3)
    assert figures["slew_up_fast_0_v_per_us"] == approx(1e-6 * 32e-6 / load, rel=1e-3)
    assert figures["slew_down_fast_0_v_per_us"] == approx(1e-6 * (32e-6 - 30.5 * 185e-9) / load, rel=1e-3)
    assert figures["gm_fast_low_us"] == approx(400.0)
    assert figures["gm_fast_high_us"] == approx(450.0)
    assert figures["c_out_fast_mid_pf"] == approx(1.0, rel=1e-3)
    assert figures["open_loop_pole_fast_khz"] == approx(10.0, rel=0.02)
    # the DAC's mid-code share, 1.5 units more on ITRP, is taken out of each rail's offset
    assert figures["os_trim_low_mv"] == approx(-1e3 * 1.5 * 185e-9 / 400e-6)
    assert figures["os_pair_p_mv"] == approx(-0.7 + 1e3 * 1.5 * 185e-9 / 400e-6)
    assert figures["os_pair_n_mv"] == approx(-0.7 + 1e3 * 1.5 * 185e-9 / 450e-6)
    assert figures["v_step_mv"] == approx(1.0)
    assert ranges["lp"]["difference"][16] == approx(1.5 * 185e-9 / 6)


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
    assert low[0] == approx(0.3)
    assert low[1] == approx(numpy.mean([-2e-3, 0.5e-3 + 80e-9 / 400e-6]))
    assert high[1] == approx(numpy.mean([1e-3, -1e-3 + 80e-9 / 450e-6]))
    assert high[5] == approx(1e-3)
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


# TWO-POLE LOOP

def two_pole_ramp(time, start, low, high, gm, capacitance, f_nd, edge=model.t_edge):
    """Closed form of a loop with Gm into C behind a lag at f_nd, for VIN's ramp of length edge.

    The poles p1 and p2 solve s^2 + w s + w Gm / C = 0 with w = 2 pi f_nd. The step response is
    1 + (p2 e^(p1 t) - p1 e^(p2 t)) / (p1 - p2), and the ramp's is the difference of its integral
    S at t and t - edge, over edge.
    """
    w = 2 * math.pi * f_nd
    root = math.sqrt(w * w - 4 * w * gm / capacitance)
    p1, p2 = (-w + root) / 2, (-w - root) / 2

    def integral(t):
        t = numpy.maximum(t, 0.0)
        return t + (p2 / p1 * numpy.expm1(p1 * t) - p1 / p2 * numpy.expm1(p2 * t)) / (p1 - p2)

    elapsed = numpy.asarray(time) - start
    return low + (high - low) * (integral(elapsed) - integral(elapsed - edge)) / edge


def test_two_pole_loop_follows_its_closed_form():
    # a small step, so that tanh stays linear, and the column's own poles far out of the way
    amplifier = model.Amplifier(V_cm=(0.0, 3.3), Gm=(100e-6, 100e-6), share_n=(0.0, 0.0), I_T=1.0, difference=0.0,
                                f_nd=10e6, C_out=1e-12, R_sw=1.0, C_route=3e-12)
    load = ((1.0,), (6e-12,))
    time, column = model.step_response(amplifier, 1.63, 1.67, 2e-6, start=0.2e-6, load=load)
    expected = two_pole_ramp(time, 0.2e-6, 1.63, 1.67, 100e-6, 10e-12, 10e6)
    assert numpy.max(numpy.abs(column - expected)) < 0.1e-3
    # and the same loop, with no lag, is one pole
    assert numpy.max(numpy.abs(expected - two_pole_ramp(time, 0.2e-6, 1.63, 1.67, 100e-6, 10e-12, 1e12))) > 1e-3


def test_two_pole_loop_needs_every_capacitance_and_the_lag():
    base = dict(V_cm=(0.0, 3.3), Gm=(100e-6, 100e-6), share_n=(0.0, 0.0), I_T=1.0, difference=0.0, f_nd=10e6,
                C_out=1e-12, R_sw=1.0, C_route=3e-12)
    load = ((1.0,), (6e-12,))
    time, column = model.step_response(model.Amplifier(**base), 1.63, 1.67, 2e-6, start=0.2e-6, load=load)
    # each of these loops is another closed form, and the model must tell it apart
    for change, gm, capacitance, f_nd in ((dict(C_route=6e-12), 100e-6, 13e-12, 10e6),
                                          (dict(C_out=2e-12), 100e-6, 11e-12, 10e6),
                                          (dict(f_nd=20e6), 100e-6, 10e-12, 20e6),
                                          (dict(Gm=(80e-6, 80e-6)), 80e-6, 10e-12, 10e6)):
        changed = model.Amplifier(**{**base, **change})
        _, other = model.step_response(changed, 1.63, 1.67, 2e-6, start=0.2e-6, load=load)
        expected = two_pole_ramp(time, 0.2e-6, 1.63, 1.67, gm, capacitance, f_nd)
        assert numpy.max(numpy.abs(other - expected)) < 0.1e-3, change
        assert numpy.max(numpy.abs(other - column)) > 0.5e-3, change


def test_model_settling_takes_each_step_at_its_own_place():
    ranges = known_ranges(I_T=1e-3, gm=200e-6)
    fast = ranges["fast"]
    fast["f_nd"] = {"low": 2e6, "mid": 8e6, "high": 4e6}
    fast["C_out"] = {"low": 1e-12, "mid": 2e-12, "high": 3e-12}
    fast["C_route"] = {"low": 0.5e-12, "mid": 1e-12, "high": 4e-12}
    windows = {"up_fast_16": 8e-6, "down_fast_16": 8e-6, "small_up_fast": 3e-6}
    times = model_bench.model_settling(ranges, windows, VDD)
    for name, place in (("up_fast_16", "high"), ("down_fast_16", "low")):
        loop = model_bench.amplifier(fast, place, 16)
        assert loop.f_nd == approx(fast["f_nd"][place]) and loop.C_route == approx(fast["C_route"][place])
        assert loop.C_out == approx(fast["C_out"][place])
        assert times[name] == approx(model.settle_time(loop, *model_bench.driven_levels(name, VDD), 8e-6))
    mid = model_bench.amplifier(fast, "mid")
    assert times["small_up_fast"] == approx(model.settle_time(mid, 1.63, 1.67, 3e-6, band=model.SMALL_BAND))
    assert times["small_up_fast"] != approx(model.settle_time(model_bench.amplifier(fast, "high"), 1.63, 1.67, 3e-6,
                                                              band=model.SMALL_BAND), rel=1e-3)


# OFFSET CHAIN

def test_block_offsets_with_both_pairs_sharing_the_tail(tmp_path):
    folders = {name: tmp_path / name for name in ("ota", "trim", "noise", "charge")}
    for folder in folders.values():
        folder.mkdir()
    # the NMOS pair takes over from 1.2 V to 2.4 V, 0.375 of I_T at VDD/2 (1.65 V)
    write_ota(folders["ota"], share=numpy.clip((LEVELS - 1.2) / 1.2, 0.0, 1.0))
    write_trim(folders["trim"])
    write_noise(folders["noise"])
    write_charge(folders["charge"], tails={"fast": 32e-6, "lp": 32e-6})
    _, figures = model_bench.block_figures(*folders.values())

    # gm/I of each pair alone at its rail: 400 uS on 32 uA of PMOS, 450 uS on 32 uA of NMOS
    assert figures["gm_over_i_p_per_v"] == approx(12.5)
    assert figures["gm_over_i_n_per_v"] == approx(14.0625)
    gm_n, gm_p = 14.0625 * 12e-6, 12.5 * 20e-6
    assert figures["share_n_fast_mid"] == approx(0.375)
    assert figures["weight_n_mid"] == approx(gm_n / (gm_n + gm_p))
    assert figures["gm_pairs_mid_us"] == approx(1e6 * (gm_n + gm_p))

    # at mid-code ITRP carries 16 units and the half unit, ITRN 15 units, which lowers the output
    share = {place: -1e3 * (185e-9 + 92.5e-9) / gm for place, gm in (("low", 400e-6), ("mid", 400e-6),
                                                                       ("high", 450e-6))}
    for place, value in share.items():
        assert figures[f"os_trim_{place}_mv"] == approx(value)
    V_os_p = -0.7 - share["low"]
    V_os_n = -0.7 - share["high"]
    assert figures["os_pair_p_mv"] == approx(V_os_p)
    assert figures["os_pair_n_mv"] == approx(V_os_n)
    assert figures["os_mid_model_mv"] == approx((gm_n * V_os_n + gm_p * V_os_p) / (gm_n + gm_p) + share["mid"])
    assert figures["i_unit_na"] == approx(185.0) and figures["i_half_na"] == approx(92.5)
    assert figures["v_range_model_mv"] == approx(1e3 * 31 * 2 * 185e-9 / 400e-6)


def test_trim_spread_means_follow_the_pairs_and_the_dac():
    # no noise, no DAC mismatch and a spread far below a step: every draw finds the same code
    spread = model.Spread((0.4e-3, -0.2e-3), ((1e-14, 0.0), (0.0, 1e-14)), 0.0, 0.0)
    result = model.trim_spread(spread, 0.25, 400e-6, 400e-6, 500e-6, 200e-9, 100e-9, 50, 1)
    V_os = 0.25 * 0.4e-3 + 0.75 * -0.2e-3
    assert numpy.all(result["code"] == 15)
    # drive at code c: (31 - 2 c) units less the half unit, over Gm
    assert numpy.mean(result["untrimmed"]) == approx(V_os + (31 - 32) * 0.5e-3 - 0.25e-3, abs=0.1e-6)
    assert numpy.mean(result["trimmed"]) == approx(V_os + 1 * 0.5e-3 - 0.25e-3, abs=0.1e-6)
    assert numpy.mean(result["rail_low"]) == approx(-0.2e-3 + 0.25e-3, abs=0.1e-6)
    assert numpy.mean(result["rail_high"]) == approx(0.4e-3 + 0.8 * 0.25e-3, abs=0.1e-6)
    assert numpy.mean(result["I_trim"]) == approx(0.25e-3 * 400e-6, rel=1e-3)


def test_noise_held_over_a_search_moves_every_decision_alike():
    trim = nominal_trim()
    # a held level moves the code as an offset would, and a decision's own noise of zero does nothing
    for V_os in (-3.3e-3, 0.2e-3, 4.1e-3):
        plain, _ = model.trimmed(V_os + 0.6e-3, trim)
        held, left = model.trimmed(V_os, trim, 0.0, numpy.random.default_rng(1), 0.6e-3)
        assert held == plain
        assert left == approx(V_os + trim.voltage(held))
    spread = model.Spread((0.0, 0.0), ((1e-14, 0.0), (0.0, 1e-14)), 0.0, 0.0)
    still = model.trim_spread(spread, 0.5, 372e-6, 372e-6, 436e-6, 185e-9, 92.5e-9, 400, 2)
    moved = model.trim_spread(spread, 0.5, 372e-6, 372e-6, 436e-6, 185e-9, 92.5e-9, 400, 2, held=1e-3)
    assert len(set(still["code"])) == 1
    # one held value a search, of 1 mV rms, spreads the codes by about one step
    assert numpy.std(moved["code"]) == approx(1e-3 / nominal_trim().V_step, rel=0.15)
    assert numpy.std(moved["trimmed"]) == approx(1e-3, rel=0.15)


# RECORD

CASES = pathlib.Path(__file__).parent / "cases"
# pair offsets (V_os_n, V_os_p) of the record's synthetic samples, mV, each at least 0.1 mV from a
# decision's threshold
RECORD_DIES = [(1.0, 0.6), (-1.0, -0.4), (0.5, 1.2), (-0.5, -1.2), (2.0, 1.4), (-2.0, -0.8), (0.0, 0.2), (0.0, -0.7)]


def record_samples_table():
    """tests/cases/model_record_samples.txt, the deck's readings of RECORD_DIES: each rail with the
    DAC's mid-code share of the blocks' case (-0.75 mV at 0.3 V and VDD/2, -0.6 mV at VDD - 0.3 V),
    VDD/2 with the NMOS weight 0.25 (0.02 mV high at seed 8), and groups of 0.2 uA units and a
    0.1 uA half unit without mismatch."""
    lines = ["seed low_mv mid_mv high_mv " + " ".join(f"itrp_{bit}_ua itrn_{bit}_ua" for bit in range(5))]
    for seed, (n, p) in enumerate(RECORD_DIES, start=1):
        mid = 0.25 * n + 0.75 * p - 0.75 + (0.02 if seed == 8 else 0.0)
        groups = " ".join(f"{0.2 * (1 << bit):.4f} {0.2 * (31 - (1 << bit)) + 0.1:.4f}" for bit in range(5))
        lines.append(f"{seed} {p - 0.75:+.4f} {mid:+.4f} {n - 0.6:+.4f} {groups}")
    return "\n".join(lines) + "\n"


def test_record_samples_case_holds_its_pairs():
    # written by record_samples_table; this keeps the two together
    assert (CASES / "model_record_samples.txt").read_text() == record_samples_table()


def fake_signoff(exits=(0, 0), changes=None):
    """signoff sim's place taken by the record's synthetic tables in tests/cases, with changes to
    the block figures."""
    calls = []

    def run(arguments, log):
        calls.append(arguments)
        out = pathlib.Path(arguments[arguments.index("--out") + 1])
        if arguments[1] == "model":
            folder = out / "spec/model/tt"
            (folder / "ota").mkdir(parents=True)
            text = (CASES / "model_record_blocks.log").read_text()
            for name, value in (changes or {}).items():
                text = text.replace(f"{name} = ", f"{name} = {value}\n{name}_before = ")
            (folder / "command.log").write_text(text)
            write_ota(folder / "ota")
            (folder / "noise").mkdir()
            write_noise(folder / "noise")
            return "signoff sim model", exits[0], 380.0
        table = measure.read_table(CASES / "model_record_samples.txt")
        names = [name for name in table if name != "seed"]
        for row, seed in enumerate(table["seed"]):
            folder = out / "spec/model_offset" / f"tt_sample_{int(seed)}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("".join(f"{name} = {table[name][row]}\n" for name in names))
        return "signoff sim model_offset", exits[1], 96.0

    return run, calls


def write_trim_run(run, case):
    table = measure.read_table(CASES / case)
    for row, seed in enumerate(table["seed"]):
        folder = run / "spec/trim" / f"tt_sample_{int(seed)}"
        folder.mkdir(parents=True)
        lines = [f"{figure}_signed_mv = {table[figure + '_mv'][row]}" for figure in model_bench.TRIM_FIGURES.values()]
        (folder / "post.log").write_text("\n".join(lines) + "\n")


def record_setup(tmp_path, monkeypatch, case="model_record_trim_same.txt", exits=(0, 0), changes=None):
    run, calls = fake_signoff(exits, changes)
    monkeypatch.setattr(model_bench, "signoff_sim", run)
    monkeypatch.setattr(model_bench, "RECORD", tmp_path / "record")
    monkeypatch.setattr(model_bench, "RECORD_SAMPLES", len(RECORD_DIES))
    monkeypatch.setattr(model_bench, "RECORD_DRAWS", 400)
    monkeypatch.setattr(model_bench, "TRIM_RUN", tmp_path / "trim")
    (tmp_path / "record").mkdir(parents=True)
    write_trim_run(tmp_path / "trim", case)
    return calls


def test_record_runs_on_synthetic_samples(tmp_path, monkeypatch):
    calls = record_setup(tmp_path, monkeypatch)
    lines = []
    found = model_bench.record_runs(lines)
    assert calls[0][:2] == ["signoff/flushrail.toml", "model"]
    assert calls[1][:4] == ["records/model.toml", "model_offset", "--samples", "8"]
    assert calls[1][calls[1].index("-j") + 1] == "2"

    # the pairs: each rail less the DAC's mid-code share there (-0.75 mV at 0.3 V, -0.6 mV at VDD - 0.3 V)
    dies = found["dies"]
    n = [pair[0] * 1e-3 for pair in RECORD_DIES]
    p = [pair[1] * 1e-3 for pair in RECORD_DIES]
    assert numpy.allclose(dies["V_os_n"], n, rtol=0, atol=1e-9)
    assert numpy.allclose(dies["V_os_p"], p, rtol=0, atol=1e-9)
    assert found["sigma_n"][0] == approx(statistics.stdev(n))
    assert found["sigma_p"][0] == approx(statistics.stdev(p))
    assert found["correlation"][0] == approx(statistics.correlation(n, p))
    # chi-square with 7 degrees of freedom: 1.68987 and 16.01276
    assert found["sigma_n"][1] == approx(statistics.stdev(n) * math.sqrt(7 / 16.01276), rel=1e-5)
    assert found["sigma_n"][2] == approx(statistics.stdev(n) * math.sqrt(7 / 1.68987), rel=1e-5)
    z = math.atanh(statistics.correlation(n, p))
    assert found["correlation"][1] == approx(math.tanh(z - 1.959964 / math.sqrt(5)), rel=1e-5)
    assert found["correlation"][2] == approx(math.tanh(z + 1.959964 / math.sqrt(5)), rel=1e-5)
    assert found["spread"].V_os_mean == approx((statistics.mean(n), statistics.mean(p)), abs=1e-12)

    # the search on each die, weight 0.25 on the NMOS pair, a 1 mV step at VDD/2 and 0.8 mV at
    # VDD - 0.3 V: the code is the largest c with V_os + 15.75 mV - c mV above zero
    codes, trimmed, low, high = [], [], [], []
    for V_os_n, V_os_p in RECORD_DIES:
        V_os = 0.25 * V_os_n + 0.75 * V_os_p
        code = math.ceil(V_os + 15.75) - 1
        codes.append(code)
        trimmed.append(1e-3 * (V_os + 15.25 - code))
        low.append(1e-3 * (V_os_p + 15.25 - code))
        high.append(1e-3 * (V_os_n + 0.8 * (15.25 - code)))
    assert list(dies["code"]) == codes
    assert numpy.allclose(dies["trimmed"], trimmed, rtol=0, atol=1e-9)
    assert numpy.allclose(dies["rail_low"], low, rtol=0, atol=1e-9)
    assert numpy.allclose(dies["rail_high"], high, rtol=0, atol=1e-9)
    assert numpy.allclose(dies["untrimmed"], [1e-3 * (0.25 * a + 0.75 * b - 0.75) for a, b in RECORD_DIES],
                          rtol=0, atol=1e-9)

    # the same dies in the trim bench: its untrimmed offsets lie 0.01 mV from the deck's
    assert found["same_dies"]
    text = "\n".join(lines)
    assert "differ by 0.010 mV rms" in text and "the same dies" in text
    assert "| 1 | -0.040 / -0.050 | 16 | -0.070 / -0.050 | +0.570 / -0.150 | +0.920 / +0.400 |" in lines
    assert "rms difference 0.007 mV" in text
    assert "5.0 uV rms drawn for each decision and 5.0 uV rms held over a search" in text
    assert "380 CPU-s" in text and "96 CPU-s, 12.0 CPU-s a sample" in text
    # the earlier estimate: the white 10 nV/sqrt(Hz) of the noise tables from 100 Hz to the 10 kHz pole
    assert f"| {1e6 * 10e-9 * math.sqrt(1e4 - 1e2):.1f} uV each decision, up to the open-loop pole |" in text
    assert "| none |" in text
    assert (tmp_path / "record/dies.txt").read_text().count("\n") == 9


def test_record_draws_meet_the_fitted_spread(tmp_path, monkeypatch):
    record_setup(tmp_path, monkeypatch)
    monkeypatch.setattr(model_bench, "RECORD_DRAWS", 4000)
    found = model_bench.record_runs([])
    draws = found["draws"]
    assert numpy.std(draws["V_os_n"]) == approx(found["sigma_n"][0], rel=0.05)
    assert numpy.std(draws["V_os_p"]) == approx(found["sigma_p"][0], rel=0.05)
    assert numpy.corrcoef(draws["V_os_n"], draws["V_os_p"])[0, 1] == approx(found["correlation"][0], rel=0.05)
    # the DAC and the weighting of the draws are the dies' own
    assert numpy.allclose(draws["untrimmed"], 0.25 * draws["V_os_n"] + 0.75 * draws["V_os_p"] - 0.75e-3,
                          rtol=0, atol=1e-9)
    assert numpy.max(numpy.abs(draws["trimmed"])) <= 0.5e-3 + 20e-6
    # a higher correlation cancels more of V_os_n at VDD - 0.3 V
    low, high = found["rail_high_ends"]
    assert low > numpy.std(draws["rail_high"]) > high


def test_record_holds_the_slow_noise_over_each_search(tmp_path, monkeypatch):
    # 1 mV rms held over a search moves the whole search, so the trimmed spread grows to about 1 mV
    record_setup(tmp_path, monkeypatch, changes={"noise_held_fast_uv": 1000})
    monkeypatch.setattr(model_bench, "RECORD_DRAWS", 2000)
    found = model_bench.record_runs([])
    assert numpy.std(found["draws"]["trimmed"]) == approx(1e-3, rel=0.15)
    record_setup(tmp_path / "quiet", monkeypatch, changes={"noise_held_fast_uv": 0})
    monkeypatch.setattr(model_bench, "RECORD_DRAWS", 2000)
    assert numpy.std(model_bench.record_runs([])["draws"]["trimmed"]) < 0.35e-3


def test_record_tells_other_dies_apart(tmp_path, monkeypatch):
    record_setup(tmp_path, monkeypatch, case="model_record_trim_other.txt")
    lines = []
    found = model_bench.record_runs(lines)
    assert not found["same_dies"]
    text = "\n".join(lines)
    assert "different dies, so only the distributions are compared" in text
    assert "| Seed |" not in text
    assert "at VDD - 0.3 V after the trim, trim bench | 4 |" in text


def test_record_fails_on_a_failed_run_or_a_missing_sample(tmp_path, monkeypatch):
    record_setup(tmp_path, monkeypatch, exits=(1, 0))
    with pytest.raises(model_bench.BenchError, match="model bench"):
        model_bench.record_runs([])
    record_setup(tmp_path / "second", monkeypatch, exits=(0, 1))
    with pytest.raises(model_bench.BenchError, match="mismatch samples"):
        model_bench.record_runs([])
    record_setup(tmp_path / "third", monkeypatch)
    monkeypatch.setattr(model_bench, "RECORD_SAMPLES", 9)
    with pytest.raises(model_bench.BenchError, match="expected seeds 1 to 9"):
        model_bench.record_runs([])
    record_setup(tmp_path / "fourth", monkeypatch)
    monkeypatch.setattr(model_bench, "TRIM_RUN", tmp_path / "none")
    with pytest.raises(model_bench.BenchError, match="no trim samples"):
        model_bench.record_runs([])


def test_record_writes_its_failure(tmp_path, monkeypatch):
    record_setup(tmp_path, monkeypatch, exits=(0, 1))
    assert model_bench.record() == 1
    summary = (tmp_path / "record/summary.txt").read_text()
    assert "FAILED: the mismatch samples failed" in summary


# STATISTICS

def test_chi_square_quantiles_of_the_tables():
    assert model_bench.chi_square_quantile(0.025, 19) == approx(8.9065, rel=1e-4)
    assert model_bench.chi_square_quantile(0.975, 19) == approx(32.8523, rel=1e-4)
    assert model_bench.chi_square_quantile(0.025, 199) == approx(161.826, rel=1e-4)
    assert model_bench.chi_square_quantile(0.975, 199) == approx(239.960, rel=1e-4)
    assert model_bench.chi_square_quantile(0.5, 2) == approx(2 * math.log(2), rel=1e-6)
    with pytest.raises(ValueError):
        model_bench.chi_square_quantile(1.0, 5)


def test_sigma_interval_of_known_values():
    values = [1e-3, -1e-3, 2e-3, -2e-3, 0.0]
    sigma, low, high = model_bench.sigma_interval(values)
    assert sigma == approx(math.sqrt(10e-6 / 4))
    # chi-square with 4 degrees of freedom: 0.484419 and 11.143287
    assert low == approx(sigma * math.sqrt(4 / 11.143287), rel=1e-5)
    assert high == approx(sigma * math.sqrt(4 / 0.484419), rel=1e-5)
    with pytest.raises(model_bench.BenchError):
        model_bench.sigma_interval([1e-3])


def test_correlation_interval_of_known_values():
    first = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    second = [2.0, 1.0, 4.0, 3.0, 7.0, 5.0, 6.0]
    r, low, high = model_bench.correlation_interval(first, second)
    assert r == approx(statistics.correlation(first, second))
    assert low == approx(math.tanh(math.atanh(r) - 1.959964 / 2), rel=1e-5)
    assert high == approx(math.tanh(math.atanh(r) + 1.959964 / 2), rel=1e-5)
    assert model_bench.correlation_interval(second, first) == approx((r, low, high))
    with pytest.raises(model_bench.BenchError):
        model_bench.correlation_interval([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])


def test_share_interval_is_wilson():
    share, low, high = model_bench.share_interval(0, 20)
    assert share == 0.0 and low == approx(0.0, abs=1e-12)
    assert high == approx(3.8415 / (20 + 3.8415), rel=1e-4)
    share, low, high = model_bench.share_interval(5, 100)
    assert share == approx(0.05)
    # Wilson's score interval for 5 in 100: 2.15 % to 11.18 %
    assert low == approx(0.02154, rel=1e-3) and high == approx(0.11175, rel=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.share_interval(3, 2)
