import dataclasses
import datetime
import math
import os
import pathlib
import re
import subprocess
import statistics
import sys

import numpy

from flushrail import boost, measure, model

BENCHES = pathlib.Path("benches")
TOP = pathlib.Path("spice/flushrail.sp")
CHANNEL = pathlib.Path("spice/channel.sp")
RANGES = {"fast": 1, "lp": 0}
EDGES = ("up", "down")
CODES = (0, 31, model.MID_CODE)  # full steps at each, small steps at mid-code
PLACES = {"low": 1, "mid": 2, "high": 3}  # 0.3 V, VDD/2, VDD - 0.3 V
LEVELS = {
    "low": lambda level: level[0],
    "mid": lambda level: 0.5 * (level[0] + level[-1]),
    "high": lambda level: level[-1],
}
DIFFERENTIAL = 1e-3  # input either side of the common mode in the DC sweeps, V
SWITCH_CURRENT = 10e-6  # through the second output switch, A
READ_AT = 1e6  # admittances are read here, Hz
TURN = 0.3  # left out at each end of the ITRN ramp, V
SETTLED = 50e-9  # after ITRN's drop, where the current before XMN8 conducts is read, s
CONDUCTS = 0.25  # share of I_T in XMN8 that marks its gate back

# ngspice reports that void a run. An operating point that falls back on a transient one is
# accepted, since these decks hold no latch, and an op that fails there reports an Error.
FAILURE = re.compile(r"^.*(Error|simulation\(s\) aborted|is not available).*$", re.MULTILINE)


BenchError = boost.BenchError


# NETLIST

def probe_copy(netlist, name="ota_probe"):
    """A copy of subcircuit ota, named name, with 0 V sources at the tail and the current switch.

    Vtail sits between the tail cascode's drain and the pair's common source (tail), Vswitch
    between the current switch's drain and the nested mirror (swd). Fingers are found by their
    gate net, so the renumbered devices of an extraction are cut as well as the schematic's.
    """
    cuts = {"switch": 0, "tail": 0}

    def edit(words, lower):
        if len(lower) < 5:
            return
        drain, gate, source = lower[1:4]
        ends = {drain, source}
        if gate == "vsw" and "swd" in ends:
            words[1 if drain == "swd" else 3] = "swd_probe"
            cuts["switch"] += 1
        elif gate == "vcp" and ends == {"tail", "tail_c"}:
            words[1 if drain == "tail" else 3] = "tail_probe"
            cuts["tail"] += 1

    def closing():
        missing = [cut for cut, count in cuts.items() if not count]
        if missing:
            raise BenchError("no device found for " + " and ".join(missing))
        return ["Vswitch swd_probe swd dc 0", "Vtail tail_probe tail dc 0"]

    return boost.ota_copy(netlist, name, edit, closing), cuts


# RUNS

def run_deck(folder, name, header, cells, top=False):
    """Runs benches/model_NAME.sp around the header and cells in its own folder."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    boost.spiceinit(work)
    title, rest = (BENCHES / f"model_{name}.sp").read_text().split("\n", 1)
    (work / "cells.spice").write_text(cells)
    includes = [f".include {header}", ".include cells.spice", model.deck_parameters()]
    if top:
        includes += [f".include {TOP.resolve()}", f".include {CHANNEL.resolve()}"]
    (work / "run.sp").write_text("\n".join([title] + includes + [rest]))
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "run.log").read_text(errors="replace")
    failure = FAILURE.search(text)
    if result.returncode or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed on model_{name}.sp ({reason}), see {work / 'run.log'}")
    return work


# BLOCK FIGURES

def column(table, name, path):
    if name not in table:
        raise BenchError(f"{path}: no column {name}")
    return numpy.asarray(table[name])


def capacitance_at(frequency, current, at=READ_AT):
    """Capacitance of a complex current drawn by a 1 V excitation, at one frequency."""
    value = numpy.interp(math.log(at), numpy.log(frequency), current.imag)
    return value / (2 * math.pi * at)


def complex_column(table, name, path):
    values = column(table, name, path)
    if not numpy.iscomplexobj(values):
        raise BenchError(f"{path}: {name} is not complex")
    return values


def phase_at(frequency, response, at):
    """Phase in radians of a complex response at one frequency, on log frequency."""
    phase = measure.unwrapped_phase(list(response))
    return float(numpy.interp(math.log(at), numpy.log(frequency), phase))


def ota_figures(work, C_load):
    """Per range: Gm, pair currents, offset and switch resistance across the common mode, and at
    the two ends and VDD/2 the non-dominant pole and the node capacitances."""
    ranges = {}
    for speed, index in RANGES.items():
        paths = [work / f"dc_{index}_{side}.txt" for side in (1, 2)]
        plus, minus = (measure.read_table(path) for path in paths)
        level = column(plus, "v-sweep", paths[0])
        if len(level) < 3 or not numpy.array_equal(level, column(minus, "v-sweep", paths[1])):
            raise BenchError(f"{paths[0]}: the two DC sweeps do not match")
        if abs(level[-1] - (level[0] + 0.1 * (len(level) - 1))) > 1e-6:
            raise BenchError(f"{paths[0]}: the sweep does not end on a 0.1 V step")
        current_plus = column(plus, "i(vgm)", paths[0])
        current_minus = column(minus, "i(vgm)", paths[1])
        Gm = (current_plus - current_minus) / (2 * DIFFERENTIAL)
        if numpy.any(Gm <= 0):
            raise BenchError(f"{paths[0]}: Gm is not positive across the common mode")
        balance = 0.5 * (current_plus + current_minus)
        I_T = 0.5 * (column(plus, "i(v.xota.vtail)", paths[0]) + column(minus, "i(v.xota.vtail)", paths[1]))
        I_n = 0.5 * (column(plus, "i(v.xota.vswitch)", paths[0]) + column(minus, "i(v.xota.vswitch)", paths[1]))
        R_sw = (level - column(plus, "v(ron)", paths[0])) / SWITCH_CURRENT
        figures = {
            "V_cm": level, "Gm": Gm, "I_T": I_T, "I_n": I_n, "I_p": I_T - I_n,
            # the output current at balance is what the loop cancels: V_os = I_0 / Gm, output high
            "V_os": balance / Gm,
            "R_sw": R_sw,
        }

        poles, outputs, routes = {}, {}, {}
        for place, number in PLACES.items():
            path = work / f"gm_{index}_{number}.txt"
            table = measure.read_table(path)
            frequency = column(table, "frequency", path)
            response = complex_column(table, "i(vgm)", path)
            if place == "mid":
                figures["C_in"] = capacitance_at(frequency, -complex_column(table, "i(vin)", path))

            # The ota's own current from the lag of INN behind AOUT through the feedback gate is
            # taken back out, so that C_out holds only what AOUT charges.
            path = work / f"admittance_{index}_{number}.txt"
            table = measure.read_table(path)
            if not numpy.allclose(column(table, "frequency", path), frequency):
                raise BenchError(f"{path}: the frequencies differ from the transconductance run's")
            lag = 1 - complex_column(table, "v(inn)", path)
            outputs[place] = capacitance_at(frequency, -complex_column(table, "i(vac)", path) + response * lag)
            routes[place] = capacitance_at(frequency, -complex_column(table, "i(eout)", path))

            C_total = outputs[place] + routes[place] + C_load
            crossing = model.loop_band(float(numpy.interp(LEVELS[place](level), level, Gm)), C_total)
            delay = -phase_at(frequency, response, crossing)
            # a lag under a hundredth of a degree puts the pole beyond anything that matters here
            poles[place] = crossing / math.tan(delay) if delay > 2e-4 else 1e10
        figures.update({"C_out": outputs, "C_route": routes, "f_nd": poles})
        ranges[speed] = figures
    return ranges


def level_of(figures, place):
    return LEVELS[place](figures["V_cm"])


def at_level(figures, name, place):
    return float(numpy.interp(level_of(figures, place), figures["V_cm"], figures[name]))


def amplifier(figures, place, code=model.MID_CODE):
    """The model of one range at a trim code, with the switch and the non-dominant pole at the
    step's final level."""
    I_T = float(numpy.mean(figures["I_T"]))
    return model.Amplifier(
        V_cm=tuple(figures["V_cm"]), Gm=tuple(figures["Gm"]), share_n=tuple(figures["I_n"] / I_T),
        I_T=I_T, difference=figures["difference"][code], f_nd=figures["f_nd"][place],
        C_out=figures["C_out"][place], C_in=figures["C_in"], R_sw=at_level(figures, "R_sw", place),
        C_route=figures["C_route"][place], Q_trn=figures["Q_trn"], t_gate=figures["t_gate"])


def trim_figures(work, Gm_mid):
    """Unit, half unit, step and range of the fast range, and ITRP - ITRN in drive at codes 0, 16
    and 31 in both ranges."""
    values = measure.read_values(work / "run.log")
    fast = RANGES["fast"]
    names = [f"offset_{case}_{fast}" for case in ("16", "17", "0", "31", "search")]
    names += [f"itrp_{case}_{fast}" for case in ("16", "17", "search")]
    names += [f"{kind}_{code}_{index}" for kind in ("itrp", "itrn") for code in CODES for index in RANGES.values()]
    try:
        found = dict(zip(names, measure.need(values, *names)))
    except measure.MeasureError as error:
        raise BenchError(f"model_trim: {error}") from None
    found.update({name[:-len(f"_{fast}")]: value for name, value in found.items() if name.endswith(f"_{fast}")})
    I_u = found["itrp_17"] - found["itrp_16"]
    I_half = found["itrp_16"] - found["itrp_search"]
    if I_u <= 0 or I_half <= 0:
        raise BenchError(f"model_trim: unit {I_u:g} A and half unit {I_half:g} A must be positive")
    trim = model.Trim.nominal(I_u, I_half, Gm_mid)
    return {
        "I_unit": I_u, "I_half": I_half,
        "V_step": found["offset_16"] - found["offset_17"],
        "V_step_model": trim.V_step,
        "V_range": found["offset_0"] - found["offset_31"],
        "V_range_model": trim.voltage(0) - trim.voltage(31),
        "V_os_16": found["offset_16"],
        "V_half": found["offset_search"] - found["offset_16"],
        "difference": {speed: {code: found[f"itrp_{code}_{index}"] - found[f"itrn_{code}_{index}"] for code in CODES}
                       for speed, index in RANGES.items()},
    }


def charge_figures(work, tails):
    """Per range: the charge that ITRN takes while XMN8 is off, from ITRP's level up to its own
    free level, and the time that XMN8's gate takes to return once ITRN has dropped.

    The node's capacitance is the difference of the falling and rising ramp currents at each
    level over twice the ramp's rate, and it is held at its end values outside the ramp. The gate
    is back once XMN8 carries a quarter of that range's I_T (tails) more than just after the drop.
    """
    values = measure.read_values(work / "run.log")
    try:
        hold = measure.need(values, "hold")[0]
    except measure.MeasureError as error:
        raise BenchError(f"model_charge: {error}") from None
    charges, gates = {}, {}
    for speed, index in RANGES.items():
        try:
            itrn, itrp = measure.need(values, f"itrn_free_{index}", f"itrp_free_{index}")
        except measure.MeasureError as error:
            raise BenchError(f"model_charge: {error}") from None
        if itrn <= itrp:
            raise BenchError(f"model_charge: ITRN settles at {itrn:g} V, not above ITRP at {itrp:g} V")
        path = work / f"ramp_{index}.txt"
        table = measure.read_table(path)
        time = column(table, "time", path)
        force = column(table, "v(force)", path)
        current = column(table, "i(vforce)", path)
        turn = int(numpy.argmin(force))
        down = slice(numpy.searchsorted(time, 0.1e-6), turn + 1)
        up = slice(turn, len(time))
        # the ramp's turns are left out, where the node still lags the source
        grid = numpy.linspace(force[turn] + TURN, min(force[down][0], force[up][-1]) - TURN, 200)
        falling = numpy.interp(grid, force[down][::-1], current[down][::-1])
        rising = numpy.interp(grid, force[up], current[up])
        rate = (force[down][0] - force[turn]) / (time[turn] - time[down][0])
        capacitance = (falling - rising) / (2 * rate)
        if rate <= 0 or numpy.any(capacitance <= 0):
            raise BenchError(f"{path}: the ramp gives no positive capacitance at ITRN")
        levels = numpy.linspace(itrp, itrn, 200)
        density = numpy.interp(levels, grid, capacitance)
        charges[speed] = float(numpy.sum(0.5 * (density[1:] + density[:-1]) * numpy.diff(levels)))

        path = work / f"gate_{index}.txt"
        table = measure.read_table(path)
        time = column(table, "time", path)
        current = column(table, "i(vstep)", path)
        before = numpy.interp(hold + SETTLED, time, current)
        conducting = (time > hold + SETTLED) & (numpy.abs(current - before) > CONDUCTS * tails[speed])
        if not numpy.any(conducting):
            raise BenchError(f"{path}: XMN8 does not conduct again after ITRN drops")
        gates[speed] = float(time[numpy.argmax(conducting)] - hold)
    return charges, gates


def noise_figures(work):
    figures = {}
    for speed, index in RANGES.items():
        path = work / f"noise_{index}.txt"
        table = measure.read_table(path)
        frequency = column(table, "frequency", path)
        figures[f"noise_{speed}_uv"] = 1e6 * model.integrated_noise(frequency, column(table, "onoise_spectrum", path))

        path = work / f"gain_{index}.txt"
        table = measure.read_table(path)
        try:
            A0, pole = model.open_loop_pole(column(table, "frequency", path), column(table, "gain", path))
        except model.ModelError as error:
            raise BenchError(f"{path}: {error}") from None
        figures[f"open_loop_gain_{speed}_db"] = 20 * math.log10(A0)
        figures[f"open_loop_pole_{speed}_khz"] = 1e-3 * pole

        # each decision's own noise, and the noise held over a whole search
        path = work / f"search_{index}.txt"
        table = measure.read_table(path)
        frequency = column(table, "frequency", path)
        density = column(table, "inoise_spectrum", path)
        if pole <= frequency[0]:
            raise BenchError(f"{path}: the open-loop pole at {pole:g} Hz lies below the noise sweep")
        if pole >= 1 / model.T_BIT:
            raise BenchError(f"{path}: the open-loop pole at {pole:g} Hz is too fast for AOUT to integrate a decision")
        split = model.held_band()
        try:
            figures[f"noise_decision_{speed}_uv"] = 1e6 * decision_noise(frequency, density, split, math.inf)
            figures[f"noise_held_{speed}_uv"] = 1e6 * decision_noise(frequency, density, frequency[0], split)
        except model.ModelError as error:
            raise BenchError(f"{path}: {error}") from None
    return figures


NOISE_LOBES = 400  # sinc^2 is integrated up to 400 / T_bit, where its mean is under 1e-6
NOISE_POINTS = 20  # grid points a lobe


def decision_noise(frequency, density, low, high, T_bit=model.T_BIT):
    """rms of an input-referred density through a decision's |H(f)|^2 between low and high, V.

    The power is interpolated on log frequency onto a grid of 100 points a decade, to which a
    linear grid of NOISE_POINTS a lobe is added, so that sinc^2's lobes are followed. Above
    NOISE_LOBES / T_bit the rest is left out, under 3e-4 of a white density's power.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or len(frequency) != len(power) or not numpy.all(numpy.isfinite(power)):
        raise model.ModelError("a noise spectrum needs two points or more, one finite density a frequency")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise model.ModelError("noise frequencies must be positive and rise")
    top = NOISE_LOBES / T_bit
    high = min(high, top)
    if frequency[-1] < top:
        raise model.ModelError(f"the noise sweep ends at {frequency[-1]:g} Hz, below {top:g} Hz")
    if not frequency[0] <= low < high:
        raise model.ModelError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    decades = math.log10(high / low)
    grid = numpy.concatenate((numpy.geomspace(low, high, max(2, int(math.ceil(100 * decades)) + 1)),
                              numpy.arange(low, high, 1 / (NOISE_POINTS * T_bit)), [high]))
    grid = numpy.unique(grid)
    return model.rms_on_grid(frequency, power, grid, model.decision_weight(grid, T_bit))


# SETTLING

def steps():
    """Names of the compared steps: full steps at every code, small steps at mid-code."""
    names = [f"{edge}_{speed}_{code}" for code in CODES for speed in RANGES for edge in EDGES]
    return names + [f"small_{edge}_{speed}" for speed in RANGES for edge in EDGES]


def step_case(name):
    """Code, range, edge and whether the step is small, from its name."""
    parts = name.split("_")
    if parts[0] == "small":
        return model.MID_CODE, parts[2], parts[1], True
    return int(parts[2]), parts[1], parts[0], False


def driven_levels(name, vdd):
    low, high = (model.small_levels if step_case(name)[3] else model.full_levels)(vdd)
    return (low, high) if step_case(name)[2] == "up" else (high, low)


def transistor_settling(work, vdd):
    """Settling of each step of benches/model_settle.sp, and the length of its window."""
    values = measure.read_values(work / "run.log")
    levels = {"full_low": model.full_levels(vdd)[0], "full_high": model.full_levels(vdd)[1],
              "small_low": model.small_levels(vdd)[0], "small_high": model.small_levels(vdd)[1]}
    try:
        for name, level in levels.items():
            if abs(measure.need(values, name)[0] - level) > 1e-6:
                raise BenchError(f"model_settle: {name} is {values[name]:g} V, the model's is {level:g} V")
    except measure.MeasureError as error:
        raise BenchError(f"model_settle: {error}") from None
    tables = {code: measure.read_table(work / f"column_{code}.txt") for code in CODES}
    times, windows = {}, {}
    for name in steps():
        code, speed, edge, small = step_case(name)
        window = f"small_{edge}_{speed}" if small else f"{edge}_{speed}"
        try:
            start, end = measure.need(values, window + "_start", window + "_end")
        except measure.MeasureError as error:
            raise BenchError(f"model_settle: {error}") from None
        table = tables[code]
        band = model.SMALL_BAND if small else model.BAND
        times[name] = measure.settle_time(table["time"], table["v(col)"], start, end, *driven_levels(name, vdd),
                                          band=band)
        windows[name] = end - start
    return times, windows


def model_settling(ranges, windows, vdd):
    """The model's settling of the same steps, each at its range's own trim difference."""
    times = {}
    for name, window in windows.items():
        code, speed, edge, small = step_case(name)
        place = "mid" if small else "high" if edge == "up" else "low"
        loop = amplifier(ranges[speed], place, code)
        band = model.SMALL_BAND if small else model.BAND
        times[name] = model.settle_time(loop, *driven_levels(name, vdd), window, band=band)
    return times


def disagreement(model_time, transistor_time):
    """|t_model - t_transistor| / t_transistor, in percent."""
    if transistor_time <= 0:
        raise BenchError("a transistor settling time is not positive")
    return 100 * abs(model_time - transistor_time) / transistor_time


# BENCH

def blocks(folder, header, netlist):
    probe, cuts = probe_copy(netlist)
    ota = run_deck(folder, "ota", header, netlist + "\n" + probe)
    trim = run_deck(folder, "trim", header, netlist)
    noise = run_deck(folder, "noise", header, netlist)
    charge = run_deck(folder, "charge", header, netlist)
    ranges, figures = block_figures(ota, trim, noise, charge)
    figures["cut_switch"] = cuts["switch"]
    figures["cut_tail"] = cuts["tail"]
    return ranges, figures


def block_figures(ota, trim, noise, charge):
    """Model parameters from the folders of the four block decks."""
    ranges = ota_figures(ota, sum(model.C_col))
    trim = trim_figures(trim, at_level(ranges["fast"], "Gm", "mid"))
    charges, gates = charge_figures(charge, {speed: float(numpy.mean(loop["I_T"])) for speed, loop in ranges.items()})
    for speed, loop in ranges.items():
        loop["difference"] = trim["difference"][speed]
        loop["Q_trn"] = charges[speed]
        loop["t_gate"] = gates[speed]
    noise = noise_figures(noise)

    figures = {}
    for speed, loop in ranges.items():
        I_T = float(numpy.mean(loop["I_T"]))
        figures[f"i_t_{speed}_ua"] = 1e6 * I_T
        figures[f"q_trn_{speed}_pc"] = 1e12 * loop["Q_trn"]
        figures[f"t_gate_{speed}_us"] = 1e6 * loop["t_gate"]
        for code in CODES:
            rising, falling = model.slew_rates(amplifier(loop, "mid", code))
            figures[f"trim_difference_{speed}_{code}_ua"] = 1e6 * loop["difference"][code]
            figures[f"slew_up_{speed}_{code}_v_per_us"] = 1e-6 * rising
            figures[f"slew_down_{speed}_{code}_v_per_us"] = 1e-6 * falling
        for place in PLACES:
            figures[f"gm_{speed}_{place}_us"] = 1e6 * at_level(loop, "Gm", place)
            figures[f"share_n_{speed}_{place}"] = at_level(loop, "I_n", place) / I_T
            figures[f"os_{speed}_{place}_mv"] = 1e3 * at_level(loop, "V_os", place)
            figures[f"c_out_{speed}_{place}_pf"] = 1e12 * loop["C_out"][place]
            figures[f"c_route_{speed}_{place}_pf"] = 1e12 * loop["C_route"][place]
            figures[f"f_nd_{speed}_{place}_mhz"] = 1e-6 * loop["f_nd"][place]
        figures[f"c_in_{speed}_pf"] = 1e12 * loop["C_in"]
    for place in PLACES:
        figures[f"r_sw_{place}_ohm"] = at_level(ranges["fast"], "R_sw", place)

    # gm/I of each pair alone at its rail, then the weighted offset at VDD/2
    fast = ranges["fast"]
    gm_per_amp_p = at_level(fast, "Gm", "low") / at_level(fast, "I_p", "low")
    gm_per_amp_n = at_level(fast, "Gm", "high") / at_level(fast, "I_n", "high")
    gm_n, gm_p = model.pair_transconductances(at_level(fast, "I_n", "mid"), at_level(fast, "I_p", "mid"),
                                              gm_per_amp_n, gm_per_amp_p)
    figures["gm_over_i_p_per_v"] = gm_per_amp_p
    figures["gm_over_i_n_per_v"] = gm_per_amp_n
    figures["weight_n_mid"] = gm_n / (gm_n + gm_p)
    figures["gm_pairs_mid_us"] = 1e6 * (gm_n + gm_p)

    # the DAC's own share at mid-code scales as 1 / Gm(V_cm), so it is taken out of each pair's offset
    shares = {}
    for place in PLACES:
        dac = model.Trim.nominal(trim["I_unit"], trim["I_half"], at_level(fast, "Gm", place))
        shares[place] = dac.voltage(model.MID_CODE)
        figures[f"os_trim_{place}_mv"] = 1e3 * shares[place]
    V_os_p = at_level(fast, "V_os", "low") - shares["low"]
    V_os_n = at_level(fast, "V_os", "high") - shares["high"]
    figures["os_pair_p_mv"] = 1e3 * V_os_p
    figures["os_pair_n_mv"] = 1e3 * V_os_n
    figures["os_mid_model_mv"] = 1e3 * (model.offset(V_os_n, V_os_p, gm_n, gm_p) + shares["mid"])

    figures["i_unit_na"] = 1e9 * trim["I_unit"]
    figures["i_half_na"] = 1e9 * trim["I_half"]
    figures["v_step_mv"] = 1e3 * trim["V_step"]
    figures["v_step_model_mv"] = 1e3 * trim["V_step_model"]
    figures["v_range_mv"] = 1e3 * trim["V_range"]
    figures["v_range_model_mv"] = 1e3 * trim["V_range_model"]
    figures["v_half_mv"] = 1e3 * trim["V_half"]
    figures["os_code16_mv"] = 1e3 * trim["V_os_16"]
    figures.update(noise)
    return ranges, figures


def bias():
    """Tail current of each range alone, from benches/model_bias.sp, for a fault in the bank."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    probe, _ = probe_copy(netlist)
    work = run_deck(folder, "bias", os.environ["SIGNOFF_HEADER"], netlist + "\n" + probe)
    figures = {}
    for speed, index in RANGES.items():
        path = work / f"tail_{index}.txt"
        tail = column(measure.read_table(path), "i(v.xota.vtail)", path)
        figures[f"i_t_{speed}_ua"] = 1e6 * float(numpy.mean(tail))
    return figures


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    ranges, figures = blocks(folder, header, netlist)

    work = run_deck(folder, "settle", header, netlist, top=True)
    transistor, windows = transistor_settling(work, vdd)
    modelled = model_settling(ranges, windows, vdd)
    figures.update(comparison(transistor, modelled))
    return figures


def comparison(transistor, modelled):
    """Both settling times of each step and their disagreement, then the largest disagreement of
    each range over codes and edges, full and small steps apart."""
    figures = {}
    cases = {}
    for name in transistor:
        _, speed, _, small = step_case(name)
        figures[f"settle_{name}_us"] = 1e6 * transistor[name]
        figures[f"model_{name}_us"] = 1e6 * modelled[name]
        figures[f"err_{name}_pct"] = disagreement(modelled[name], transistor[name])
        cases.setdefault(("small_err" if small else "settle_err", speed), []).append((name, figures[f"err_{name}_pct"]))
    for (kind, speed), errors in sorted(cases.items()):
        figures[f"{kind}_{speed}_pct"] = measure.highest(errors)[1]
    return figures


# MISMATCH RECORD

RECORD = pathlib.Path("build/model_record")
RECORD_SAMPLES = 200
RECORD_DRAWS = 10000
RECORD_SEED = 1
CONFIDENCE = 0.95
LIMIT = 1.5e-3  # offset after trim, V
# Sample N of the offset deck and of the trim bench hold the same dies when their untrimmed offsets
# at VDD/2 differ by less than this share of their sigma, rms.
SAME_DIES = 0.1
# a signoff run whose trim bench the record compares with; TRIM_RUN names another
TRIM_RUN = pathlib.Path(os.environ.get("TRIM_RUN", "build/signoff/flushrail"))
TRIM_FIGURES = {"untrimmed": "untrimmed", "trimmed": "offset", "rail_low": "rail_low", "rail_high": "rail_high"}
TITLES = {"untrimmed": "at VDD/2, mid-code", "trimmed": "at VDD/2 after the trim",
          "rail_low": "at 0.3 V after the trim", "rail_high": "at VDD - 0.3 V after the trim"}
BLOCK_FIGURES = ["gm_fast_low_us", "gm_fast_mid_us", "gm_fast_high_us", "weight_n_mid", "i_unit_na", "i_half_na",
                 "gm_over_i_n_per_v", "gm_over_i_p_per_v", "noise_decision_fast_uv", "noise_held_fast_uv",
                 "open_loop_pole_fast_khz",
                 "os_trim_low_mv", "os_trim_mid_mv", "os_trim_high_mv", "settle_err_fast_pct", "settle_err_lp_pct"]


def signoff_sim(arguments, log):
    """signoff sim under /usr/bin/time: the command, its exit code and its CPU time in s."""
    command = ["signoff", "sim"] + arguments
    timing = pathlib.Path(log).with_suffix(".time")
    with open(log, "w") as output:
        result = subprocess.run(["/usr/bin/time", "-o", str(timing), "-f", "cpu %U %S"] + command,
                                stdout=output, stderr=subprocess.STDOUT)
    lines = [line.split() for line in timing.read_text().splitlines() if line.startswith("cpu ")]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise BenchError(f"{timing}: no CPU time from /usr/bin/time")
    return " ".join(command), result.returncode, float(lines[0][1]) + float(lines[0][2])


def sample_figures(folder, corner="tt"):
    """The values that benches/model_offset.sp printed in each mismatch sample, by seed."""
    samples = {}
    paths = folder.glob(f"{corner}_sample_*/run.log")
    for seed, path in sorted((int(path.parent.name.rsplit("_", 1)[1]), path) for path in paths):
        values = measure.read_values(path)
        names = ["low_mv", "mid_mv", "high_mv"] + [f"{side}_{group}_ua" for group in range(model.BITS)
                                                    for side in ("itrp", "itrn")]
        samples[seed] = dict(zip(names, measure.need(values, *names)))
    if not samples:
        raise BenchError(f"{folder}: no mismatch samples")
    return samples


def unit_spread(samples, I_half_share=0.5):
    """Relative sigma of one unit and of the bank's common unit current.

    Each group k of 2^k units is compared with its share of its own DAC's total, which takes out
    the bank's error common to every unit: var(d_k) = sigma_u^2 I_u^2 2^k (1 - 2^k / 31.5).
    """
    total_units = (1 << model.BITS) - 1 + I_half_share
    estimates, commons = [], []
    for bit in range(model.BITS):
        share = (1 << bit) / total_units
        group = numpy.array([sample[f"itrp_{bit}_ua"] for sample in samples.values()])
        total = group + numpy.array([sample[f"itrn_{bit}_ua"] for sample in samples.values()])
        unit = numpy.mean(total) / total_units
        deviation = group - share * total
        estimates.append(numpy.var(deviation, ddof=1) / (unit ** 2 * (1 << bit) * (1 - share)))
        commons.append(total / total_units)
    per_sample = numpy.mean(commons, axis=0)
    return math.sqrt(float(numpy.mean(estimates))), float(numpy.std(per_sample, ddof=1) / numpy.mean(per_sample)), \
        1e-6 * float(numpy.mean(per_sample))


def trim_samples(run, corner="tt"):
    """Signed offsets of the transistor trim bench in each mismatch sample of a signoff run, V,
    in the order of the seeds, which "seed" holds."""
    found = []
    for path in (run / "spec/trim").glob(f"{corner}_sample_*/post.log"):
        found.append((int(path.parent.name.rsplit("_", 1)[1]), path))
    if not found:
        raise BenchError(f"{run}: no trim samples at {corner}; set TRIM_RUN to a signoff run")
    samples = {name: [] for name in TRIM_FIGURES}
    for _, path in sorted(found):
        values = measure.read_values(path)
        for name, figure in TRIM_FIGURES.items():
            samples[name].append(1e-3 * measure.need(values, figure + "_signed_mv")[0])
    samples = {name: numpy.array(offsets) for name, offsets in samples.items()}
    samples["seed"] = numpy.array([seed for seed, _ in sorted(found)])
    return samples


# STATISTICS

def lower_gamma(a, x):
    """Regularized lower incomplete gamma function P(a, x), by its series or continued fraction."""
    if x <= 0:
        return 0.0
    front = math.exp(a * math.log(x) - x - math.lgamma(a))
    if x < a + 1:
        term = total = 1 / a
        denominator = a
        while abs(term) > 1e-16 * abs(total):
            denominator += 1
            term *= x / denominator
            total += term
        return front * total
    tiny = 1e-300
    b = x + 1 - a
    c, d = 1 / tiny, 1 / b
    result = d
    for index in range(1, 10000):
        an = -index * (index - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        result *= d * c
        if abs(d * c - 1) < 1e-16:
            break
    return 1 - front * result


def chi_square_quantile(probability, dof):
    """x with P(chi-square of dof degrees of freedom <= x) = probability, by bisection."""
    if not 0 < probability < 1 or dof < 1:
        raise ValueError(f"no chi-square quantile at {probability} with {dof} degrees of freedom")
    low, high = 0.0, dof + 20 * math.sqrt(2 * dof) + 50
    for _ in range(200):
        middle = 0.5 * (low + high)
        if lower_gamma(0.5 * dof, 0.5 * middle) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def normal_quantile(probability):
    return statistics.NormalDist().inv_cdf(probability)


def sigma_interval(values, confidence=CONFIDENCE):
    """Sample sigma and its interval from the chi-square law of (n - 1) s^2 / sigma^2."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2:
        raise BenchError("a sigma needs two values or more")
    sigma = float(numpy.std(values, ddof=1))
    dof = len(values) - 1
    tail = 0.5 * (1 - confidence)
    return sigma, sigma * math.sqrt(dof / chi_square_quantile(1 - tail, dof)), \
        sigma * math.sqrt(dof / chi_square_quantile(tail, dof))


def correlation_interval(first, second, confidence=CONFIDENCE):
    """Pearson correlation and its interval through Fisher's z = atanh(r), of sigma 1 / sqrt(n - 3)."""
    first = numpy.asarray(first, dtype=float)
    second = numpy.asarray(second, dtype=float)
    if len(first) != len(second) or len(first) < 4:
        raise BenchError("a correlation needs four pairs or more")
    r = float(numpy.corrcoef(first, second)[0, 1])
    z = math.atanh(r)
    half = normal_quantile(0.5 * (1 + confidence)) / math.sqrt(len(first) - 3)
    return r, math.tanh(z - half), math.tanh(z + half)


def share_interval(count, total, confidence=CONFIDENCE):
    """A share of count in total and its Wilson score interval."""
    if total < 1 or not 0 <= count <= total:
        raise BenchError(f"no share of {count} in {total}")
    z = normal_quantile(0.5 * (1 + confidence))
    share = count / total
    scale = 1 + z * z / total
    centre = (share + z * z / (2 * total)) / scale
    half = z * math.sqrt(share * (1 - share) / total + z * z / (4 * total * total)) / scale
    return share, max(0.0, centre - half), min(1.0, centre + half)


def spread_row(title, values, limit=LIMIT):
    """One table row: mean, sigma and its interval, worst, and the share beyond the limit with its
    interval, in mV and %."""
    values = numpy.asarray(values, dtype=float)
    sigma, low, high = sigma_interval(values)
    beyond, least, most = share_interval(int(numpy.sum(numpy.abs(values) > limit)), len(values))
    return (f"| {title} | {len(values)} | {1e3 * numpy.mean(values):+.3f} | {1e3 * sigma:.3f} "
            f"({1e3 * low:.3f} to {1e3 * high:.3f}) | {1e3 * numpy.max(numpy.abs(values)):.3f} "
            f"| {100 * beyond:.2f} % ({100 * least:.2f} to {100 * most:.2f} %) |")


SPREAD_HEADER = ["| Offset | Cases | Mean (mV) | Sigma, 95 % interval (mV) | Worst (mV) | Beyond 1.5 mV, 95 % interval |",
                 "|---|---|---|---|---|---|"]


# RECORD

def offset_across_range(result, parameters):
    """The draws' offset at every level of the block run's common-mode sweep, fast range.

    Each pair's share of Gm follows its current at the gm/I that it shows alone at its rail, and
    the two shares are scaled to the Gm measured at that level.
    """
    fast = ota_figures(RECORD / "blocks/spec/model/tt/ota", sum(model.C_col))["fast"]
    gm_n = parameters["gm_over_i_n_per_v"] * fast["I_n"]
    gm_p = parameters["gm_over_i_p_per_v"] * fast["I_p"]
    weight_n = gm_n / (gm_n + gm_p)
    across = model.offset_across(result["V_os_n"], result["V_os_p"], result["I_trim"],
                                 weight_n * fast["Gm"], (1 - weight_n) * fast["Gm"])
    low, high = numpy.percentile(across, [0.135, 99.865], axis=0)
    table = numpy.column_stack([fast["V_cm"], numpy.mean(across, axis=0), numpy.std(across, axis=0), low, high,
                                numpy.max(numpy.abs(across), axis=0), numpy.mean(numpy.abs(across) > LIMIT, axis=0)])
    numpy.savetxt(RECORD / "offset_across.txt", table, fmt="%.6e",
                  header="v_cm mean sigma percentile_0.135 percentile_99.865 worst beyond_limit")
    lines = ["| Input (V) | NMOS share of Gm | Mean | Sigma | Worst | Beyond 1.5 mV |", "|---|---|---|---|---|---|"]
    for (level, mean, sigma, _, _, worst, beyond), share in zip(table, weight_n):
        lines.append(f"| {level:.2f} | {share:.3f} | {1e3 * mean:+.3f} | {1e3 * sigma:.3f} | {1e3 * worst:.3f} "
                     f"| {100 * beyond:.2f} % |")
    return lines


def record():
    RECORD.mkdir(parents=True, exist_ok=True)
    lines = [f"flushrail behavioural model, mismatch record ({datetime.datetime.now():%Y-%m-%d %H:%M})",
             "command: make model-record (python3 -m flushrail.model_bench record)", "corner: tt", ""]
    summary = RECORD / "summary.txt"
    try:
        record_runs(lines)
        status = 0
    except (BenchError, model.ModelError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        lines += ["", f"FAILED: {error}"]
        status = 1
    summary.write_text("\n".join(lines) + "\n")
    print(summary.read_text(), end="")
    return status


def block_parameters(lines):
    log = RECORD / "blocks.txt"
    command, code, cpu = signoff_sim(["signoff/flushrail.toml", "model", "--corner", "tt",
                                      "--out", str(RECORD / "blocks")], log)
    lines.append(f"block parameters and transistor settling: {command} (extracted ota), exit {code}, {cpu:.0f} CPU-s")
    if code:
        raise BenchError(f"the model bench failed, see {log}")
    values = measure.read_values(RECORD / "blocks/spec/model/tt/command.log")
    return dict(zip(BLOCK_FIGURES, measure.need(values, *BLOCK_FIGURES)))


def mismatch_samples(lines):
    log = RECORD / "samples.txt"
    command, code, cpu = signoff_sim(["records/model.toml", "model_offset", "--samples", str(RECORD_SAMPLES),
                                      "--corner", "tt", "-j", "2", "--out", str(RECORD / "samples")], log)
    lines.append(f"mismatch samples: {command} (extracted ota, seeds 1 to {RECORD_SAMPLES}), exit {code}, "
                 f"{cpu:.0f} CPU-s, {cpu / RECORD_SAMPLES:.1f} CPU-s a sample")
    if code:
        raise BenchError(f"the mismatch samples failed, see {log}")
    samples = sample_figures(RECORD / "samples/spec/model_offset")
    if sorted(samples) != list(range(1, RECORD_SAMPLES + 1)):
        raise BenchError(f"{len(samples)} mismatch samples, expected seeds 1 to {RECORD_SAMPLES}")
    return samples


def die_offsets(samples, parameters, noise, held, seed):
    """Each sample's pair offsets, and the model's search run on them with the sample's own DAC.

    The deck reads each rail at mid-code, so the DAC's own mid-code share there, which scales as
    1 / Gm(V_cm), is taken out to leave the pair's offset. The groups are those of the deck's five
    group DACs on the sample's own bank, and the half unit is the block run's share of a unit.
    """
    trim = {place: 1e-3 * parameters[f"os_trim_{place}_mv"] for place in PLACES}
    Gm = {place: 1e-6 * parameters[f"gm_fast_{place}_us"] for place in PLACES}
    weight_n = parameters["weight_n_mid"]
    half_share = parameters["i_half_na"] / parameters["i_unit_na"]
    rng = numpy.random.default_rng(seed)
    names = ("seed", "V_os_n", "V_os_p", "measured", "code", "untrimmed", "trimmed", "rail_low", "rail_high")
    dies = {name: [] for name in names}
    for number, sample in samples.items():
        V_os_p = 1e-3 * sample["low_mv"] - trim["low"]
        V_os_n = 1e-3 * sample["high_mv"] - trim["high"]
        groups = tuple(1e-6 * sample[f"itrp_{bit}_ua"] for bit in range(model.BITS))
        totals = [1e-6 * (sample[f"itrp_{bit}_ua"] + sample[f"itrn_{bit}_ua"]) for bit in range(model.BITS)]
        half = half_share * numpy.mean(totals) / ((1 << model.BITS) - 1 + half_share)
        dac = {place: model.Trim(groups, half, Gm[place]) for place in Gm}
        V_os = model.offset(V_os_n, V_os_p, weight_n, 1 - weight_n)
        code, left = model.trimmed(V_os, dac["mid"], noise, rng, held * rng.standard_normal())
        found = {"seed": number, "V_os_n": V_os_n, "V_os_p": V_os_p, "measured": 1e-3 * sample["mid_mv"],
                 "code": code, "untrimmed": V_os + dac["mid"].voltage(model.MID_CODE), "trimmed": left,
                 "rail_low": V_os_p + dac["low"].voltage(code), "rail_high": V_os_n + dac["high"].voltage(code)}
        for name in names:
            dies[name].append(found[name])
    return {name: numpy.array(values) for name, values in dies.items()}


def record_runs(lines):
    """The record's runs and tables, appended to lines. Returns its main figures."""
    parameters = block_parameters(lines)
    samples = mismatch_samples(lines)
    lines.append("")
    noise = 1e-6 * parameters["noise_decision_fast_uv"]
    held = 1e-6 * parameters["noise_held_fast_uv"]
    dies = die_offsets(samples, parameters, noise, held, RECORD_SEED + 1)
    weight_n = parameters["weight_n_mid"]
    errors = dies["untrimmed"] - dies["measured"]
    with open(RECORD / "dies.txt", "w") as table:
        table.write("seed low_mv mid_mv high_mv mid_model_mv code trimmed_mv rail_low_mv rail_high_mv\n")
        for index, number in enumerate(dies["seed"]):
            sample = samples[int(number)]
            table.write(f"{int(number)} {sample['low_mv']:+.4f} {sample['mid_mv']:+.4f} {sample['high_mv']:+.4f} "
                        f"{1e3 * dies['untrimmed'][index]:+.4f} {int(dies['code'][index])} "
                        f"{1e3 * dies['trimmed'][index]:+.4f} {1e3 * dies['rail_low'][index]:+.4f} "
                        f"{1e3 * dies['rail_high'][index]:+.4f}\n")

    pairs = numpy.column_stack([dies["V_os_n"], dies["V_os_p"]])
    sigma_unit, sigma_common, I_u = unit_spread(samples, parameters["i_half_na"] / parameters["i_unit_na"])
    spread = model.Spread(tuple(pairs.mean(axis=0)), tuple(map(tuple, numpy.cov(pairs.T))), sigma_unit, sigma_common)
    Gm = [1e-6 * parameters[f"gm_fast_{place}_us"] for place in ("low", "mid", "high")]
    I_half = I_u * parameters["i_half_na"] / parameters["i_unit_na"]
    result = model.trim_spread(spread, weight_n, *Gm, I_u, I_half, RECORD_DRAWS, RECORD_SEED, noise, held)

    sigma_n = sigma_interval(dies["V_os_n"])
    sigma_p = sigma_interval(dies["V_os_p"])
    correlation = correlation_interval(dies["V_os_n"], dies["V_os_p"])
    lines += ["Parameters (block simulations at tt, the extracted ota, and the mismatch samples):", ""]
    lines.append(f"- Gm at 0.3 V, VDD/2, VDD - 0.3 V: {parameters['gm_fast_low_us']:.1f}, "
                 f"{parameters['gm_fast_mid_us']:.1f}, {parameters['gm_fast_high_us']:.1f} uS; "
                 f"gm_n / (gm_n + gm_p) at VDD/2: {weight_n:.4f}")
    lines.append(f"- DAC unit {1e9 * I_u:.1f} nA (sample mean; {parameters['i_unit_na']:.1f} nA without mismatch), "
                 f"sigma of a unit {100 * sigma_unit:.2f} %, common to the bank {100 * sigma_common:.2f} %")
    lines.append(f"- offset at VDD/2, model from the two rails against the samples: rms difference "
                 f"{1e3 * math.sqrt(float(numpy.mean(numpy.square(errors)))):.3f} mV")
    lines.append(f"- search noise: {1e6 * noise:.1f} uV rms drawn for each decision and {1e6 * held:.1f} uV rms "
                 "held over a search, estimates from .noise (ngspice has no periodic noise analysis)")
    lines.append(f"- settling, model against transistors at tt: {parameters['settle_err_fast_pct']:.2f} % fast, "
                 f"{parameters['settle_err_lp_pct']:.2f} % low power")
    lines += ["", f"Pair offsets of the {len(samples)} samples, mV, with 95 % intervals (sigma from the "
              "chi-square law, correlation through Fisher's z):", ""]
    lines += ["| Pair | Mean | Sigma | Sigma, 95 % interval |", "|---|---|---|---|"]
    for name, title, sigma in (("V_os_n", "NMOS, V_os_n", sigma_n), ("V_os_p", "PMOS, V_os_p", sigma_p)):
        lines.append(f"| {title} | {1e3 * numpy.mean(dies[name]):+.3f} | {1e3 * sigma[0]:.3f} "
                     f"| {1e3 * sigma[1]:.3f} to {1e3 * sigma[2]:.3f} |")
    lines += ["", f"Correlation of V_os_n and V_os_p: {correlation[0]:+.3f} ({correlation[1]:+.3f} to "
              f"{correlation[2]:+.3f})"]

    lines += ["", f"The model's search on each of the {len(samples)} samples (its own pair offsets and group DACs, "
              f"numpy seed {RECORD_SEED + 1} for the noise), then over {RECORD_DRAWS} draws from the fitted spread "
              f"(numpy seed {RECORD_SEED}). Sigma intervals from the chi-square law, shares from Wilson's interval:", ""]
    lines += SPREAD_HEADER
    lines.append(spread_row("at VDD/2, mid-code, the samples as the deck measured them", dies["measured"]))
    for name, title in TITLES.items():
        lines.append(spread_row(f"{title}, model on the samples", dies[name]))
    for name, title in TITLES.items():
        lines.append(spread_row(f"{title}, model over the draws", result[name]))
    # the same draws without noise, and with the estimate that went before: the density from f_0 up
    # to AOUT's open-loop pole, drawn afresh for each decision
    folder = RECORD / "blocks/spec/model/tt/noise"
    table = measure.read_table(folder / "search_1.txt")
    earlier = model.integrated_noise(column(table, "frequency", folder), column(table, "inoise_spectrum", folder),
                                     high=1e3 * parameters["open_loop_pole_fast_khz"])
    lines += ["", "Search noise and the spread after the trim, model over the same draws, in mV:", "",
              "| Search noise | At VDD/2, sigma | Worst | At VDD - 0.3 V, sigma | Beyond 1.5 mV there |",
              "|---|---|---|---|---|"]
    for title, each, once in ((f"{1e6 * noise:.1f} uV each decision, {1e6 * held:.1f} uV held", noise, held),
                              (f"{1e6 * earlier:.1f} uV each decision, up to the open-loop pole", earlier, 0.0),
                              ("none", 0.0, 0.0)):
        other = model.trim_spread(spread, weight_n, *Gm, I_u, I_half, RECORD_DRAWS, RECORD_SEED, each, once)
        lines.append(f"| {title} | {1e3 * numpy.std(other['trimmed']):.3f} "
                     f"| {1e3 * numpy.max(numpy.abs(other['trimmed'])):.3f} | {1e3 * numpy.std(other['rail_high']):.3f} "
                     f"| {100 * numpy.mean(numpy.abs(other['rail_high']) > LIMIT):.2f} % |")

    # the same draws with the correlation at each end of its interval
    ends = []
    for rho in correlation[1:]:
        covariance = rho * sigma_n[0] * sigma_p[0]
        bounded = dataclasses.replace(spread, V_os_covariance=((sigma_n[0] ** 2, covariance),
                                                               (covariance, sigma_p[0] ** 2)))
        ends.append(float(numpy.std(model.trim_spread(bounded, weight_n, *Gm, I_u, I_half, RECORD_DRAWS, RECORD_SEED,
                                                      noise, held)["rail_high"])))
    lines += ["", f"At VDD - 0.3 V after the trim the model's sigma is {1e3 * ends[0]:.3f} mV with the correlation "
              f"at {correlation[1]:+.3f} and {1e3 * ends[1]:.3f} mV at {correlation[2]:+.3f} (draws as above)."]
    codes = result["code"]
    lines.append("")
    lines.append(f"Codes found: samples {int(dies['code'].min())} to {int(dies['code'].max())}, draws "
                 f"{int(codes.min())} to {int(codes.max())}; draws saturated at 0 or 31: "
                 f"{100 * float(numpy.mean((codes == 0) | (codes == 31))):.2f} %")
    for name in TITLES:
        numpy.savetxt(RECORD / f"{name}_offsets.txt", result[name], fmt="%.6e")
    lines += ["", "Offset after the trim across the input range, model over the same draws, in mV:", ""]
    lines += offset_across_range(result, parameters)
    same = trim_comparison(lines, dies)
    return {"parameters": parameters, "dies": dies, "draws": result, "spread": spread, "sigma_n": sigma_n,
            "sigma_p": sigma_p, "correlation": correlation, "rail_high_ends": ends, "same_dies": same}


def trim_comparison(lines, dies):
    """The trim bench's samples against the model's search on the same seeds. Returns whether the
    seeds hold the same dies in both."""
    transistor = trim_samples(TRIM_RUN)
    seeds = [int(seed) for seed in transistor["seed"]]
    index = {int(seed): position for position, seed in enumerate(dies["seed"])}
    missing = [seed for seed in seeds if seed not in index]
    if missing:
        raise BenchError(f"trim samples {missing} have no offset sample of the same seed")
    rows = [index[seed] for seed in seeds]
    differences = transistor["untrimmed"] - dies["measured"][rows]
    rms = math.sqrt(float(numpy.mean(numpy.square(differences))))
    sigma = float(numpy.std(transistor["untrimmed"], ddof=1))
    same = rms < SAME_DIES * sigma
    lines += ["", f"Transistor trim bench at tt, {len(seeds)} mismatch samples of {TRIM_RUN} (signoff run, extracted "
              "ota, the logic's search in d_cosim), in mV.", ""]
    verdict = "the same dies" if same else "different dies, so only the distributions are compared"
    lines.append(f"At mid-code and VDD/2 the trim bench and the offset deck differ by {1e3 * rms:.3f} mV rms over "
                 f"seeds {min(seeds)} to {max(seeds)}, against a trim-bench sigma of {1e3 * sigma:.3f} mV: {verdict}.")
    if same:
        lines += ["", "| Seed | Untrimmed, bench / deck | Code, model | After trim at VDD/2, bench / model "
                  "| At 0.3 V, bench / model | At VDD - 0.3 V, bench / model |", "|---|---|---|---|---|---|"]
        for position, seed in enumerate(seeds):
            row = rows[position]
            cells = [f"{1e3 * transistor[name][position]:+.3f} / {1e3 * dies[name][row]:+.3f}"
                     for name in ("trimmed", "rail_low", "rail_high")]
            lines.append(f"| {seed} | {1e3 * transistor['untrimmed'][position]:+.3f} / "
                         f"{1e3 * dies['measured'][row]:+.3f} | {int(dies['code'][row])} | " + " | ".join(cells) + " |")
        lines += ["", "| Offset | rms difference, model less bench (mV) | Correlation |", "|---|---|---|"]
        for name in ("trimmed", "rail_low", "rail_high"):
            difference = dies[name][rows] - transistor[name]
            lines.append(f"| {TITLES[name]} | {1e3 * math.sqrt(float(numpy.mean(numpy.square(difference)))):.3f} "
                         f"| {float(numpy.corrcoef(dies[name][rows], transistor[name])[0, 1]):+.3f} |")
    lines += ["", "Distributions, the trim bench's samples and the model's search on the same seeds:", ""]
    lines += SPREAD_HEADER
    for name, title in TITLES.items():
        lines.append(spread_row(f"{title}, trim bench", transistor[name]))
        source = dies["measured"] if name == "untrimmed" else dies[name]
        lines.append(spread_row(f"{title}, {'offset deck' if name == 'untrimmed' else 'model'} on the same seeds",
                                source[rows]))
    return same


if __name__ == "__main__":
    if sys.argv[1:] == ["record"]:
        sys.exit(record())
    try:
        figures = bias() if sys.argv[1:] == ["bias"] else main()
    except (BenchError, model.ModelError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    for name, figure in figures.items():
        if not math.isfinite(figure):
            print(f"model: {name} is not a number", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {figure:.6g}")
