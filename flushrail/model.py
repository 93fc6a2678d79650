import dataclasses
import math

import numpy

from flushrail import measure

BAND = measure.BAND  # settling band, V
SMALL_BAND = 0.5e-3  # settling band of the small step, V
STEPS = 20000        # time steps a settling window
BITS = 5
MID_CODE = 16
MIN_OPEN_LOOP_GAIN = 100.0  # 40 dB, below which the ota is no comparator

# BENCH LOAD AND LEVELS
# The block decks and the transistor steps take these as parameters, so the model and the decks
# drive the same source, column and levels.
R_in = 5e3                   # source resistance of VIN, Ohm
t_edge = 50e-9               # input edge, s
R_col = (333.0, 333.0, 334.0)
C_col = (10e-12, 10e-12, 10e-12)
MARGIN = 0.3                 # full step from MARGIN to VDD - MARGIN, V
SMALL_STEP = 40e-3           # small step, centred on VDD/2, V


def full_levels(vdd):
    return MARGIN, vdd - MARGIN


def small_levels(vdd):
    return 0.5 * vdd - 0.5 * SMALL_STEP, 0.5 * vdd + 0.5 * SMALL_STEP


def deck_parameters():
    """The .param line that gives a deck the source, column and levels above."""
    names = {"r_in": R_in, "margin": MARGIN, "small": SMALL_STEP}
    for index, (resistance, capacitance) in enumerate(zip(R_col, C_col), start=1):
        names[f"r_col{index}"] = resistance
        names[f"c_col{index}"] = capacitance
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in names.items())


class ModelError(Exception):
    pass


# PARAMETERS

@dataclasses.dataclass
class Amplifier:
    """One range of the buffer at one trim code, as the block simulations at one corner give it."""

    V_cm: tuple           # common-mode levels of the Gm table, V
    Gm: tuple             # transconductance at each level, S
    share_n: tuple        # NMOS pair's share of I_T at each level
    I_T: float            # tail current, A
    difference: float     # the trim's ITRP - ITRN in drive, A
    f_nd: float           # non-dominant pole, Hz
    C_out: float          # AOUT node, F
    C_in: float = 0.0     # input node behind R_in, F
    R_sw: float = 0.0     # output switch, Ohm
    C_route: float = 0.0  # OUT node ahead of the column, F
    Q_trn: float = 0.0    # charge that ITRN takes while XMN8 is off, C
    t_gate: float = 0.0   # time for the bottom booster to bring XMN8's gate back, s

    def transconductance(self, v_cm):
        return float(numpy.interp(v_cm, self.V_cm, self.Gm))

    def currents(self, v_d, v_cm):
        """Output current that the pairs and the trim ask for, and what XMP6 gives alone.

        The pairs steer I_T tanh(Gm v_d / I_T) to the output and the trim takes its difference
        off it, so the output sources I_T less the difference and sinks I_T plus it. XMP6 carries
        I_F less the NMOS pair's current on its side, with I_F equal to I_T by sizing.
        """
        x = math.tanh(self.transconductance(v_cm) * v_d / self.I_T)
        share = float(numpy.interp(v_cm, self.V_cm, self.share_n))
        return self.I_T * x - self.difference, self.I_T * (1 - share * (1 - x) / 2)

    def balance(self, v_cm):
        """Input less output where the output current is zero, V."""
        ratio = self.difference / self.I_T
        if abs(ratio) >= 1:
            raise ModelError(f"the trim's difference {self.difference:g} A exceeds I_T {self.I_T:g} A")
        return self.I_T / self.transconductance(v_cm) * math.atanh(ratio)

    @property
    def I_source(self):
        return self.I_T - max(self.difference, 0.0)

    @property
    def I_sink(self):
        return self.I_T + self.difference


@dataclasses.dataclass
class Trim:
    """The 5-bit DAC as seen at the input: unit currents and Gm at the trim level."""

    I_group: tuple        # currents of groups 0 to 4 (1, 2, 4, 8 and 16 units), A
    I_half: float         # the half unit, A
    Gm: float             # transconductance where the offset is read, S

    @classmethod
    def nominal(cls, I_u, I_half, Gm):
        return cls(tuple((1 << bit) * I_u for bit in range(BITS)), I_half, Gm)

    @property
    def V_step(self):
        """One code more moves one unit from ITRN to ITRP, so a step is 2 I_u / Gm."""
        return 2 * self.I_group[0] / self.Gm

    def voltage(self, code, search=False):
        """Output offset added by the trim at a code (ITRN raises AOUT, ITRP lowers it).

        The half unit sits on ITRN during the search and on ITRP in drive.
        """
        if not 0 <= code < 1 << BITS:
            raise ModelError(f"code {code} outside 0 to {(1 << BITS) - 1}")
        to_itrp = sum(current for bit, current in enumerate(self.I_group) if code >> bit & 1)
        to_itrn = sum(self.I_group) - to_itrp
        if search:
            to_itrn += self.I_half
        else:
            to_itrp += self.I_half
        return (to_itrn - to_itrp) / self.Gm


# OFFSET

def pair_transconductances(I_n, I_p, gm_per_amp_n, gm_per_amp_p):
    """gm of each pair from its share of I_T, at the gm/I that each shows alone at its rail."""
    return gm_per_amp_n * I_n, gm_per_amp_p * I_p


def offset(V_os_n, V_os_p, gm_n, gm_p):
    """Offset (output minus input) where both pairs work: (gm_n V_os_n + gm_p V_os_p) / (gm_n + gm_p)."""
    total = gm_n + gm_p
    if total <= 0:
        raise ModelError("neither pair conducts")
    return (gm_n * V_os_n + gm_p * V_os_p) / total


def search(offset_at, noise=0.0, rng=None, held=0.0):
    """Successive approximation: a bit stays set while the comparator still reads high.

    offset_at(code) is the offset with the half unit on ITRN. noise is the rms input noise that
    each decision sees on its own, and held the noise below 1 / T_search, one value for the whole
    search. Returns the code found.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        level = offset_at(trial) + held
        if noise and rng is not None:
            level += noise * rng.standard_normal()
        if level > 0:
            code = trial
    return code


def trimmed(V_os, trim, noise=0.0, rng=None, held=0.0):
    """Code found at the trim level and the offset left there in drive."""
    code = search(lambda trial: V_os + trim.voltage(trial, search=True), noise, rng, held)
    return code, V_os + trim.voltage(code)


@dataclasses.dataclass
class Spread:
    """Mismatch of the pairs and of the DAC, as a short transistor run gives it."""

    V_os_mean: tuple      # mean (V_os_n, V_os_p), V
    V_os_covariance: tuple  # 2 x 2, V^2
    sigma_unit: float     # relative sigma of one DAC unit
    sigma_common: float   # relative sigma of the bank's unit current, common to all units


def trim_spread(spread, weight_n, Gm_low, Gm_mid, Gm_high, I_u, I_half, draws, seed, noise=0.0, held=0.0):
    """Offsets of many mismatch draws through the search at VDD/2.

    weight_n is gm_n / (gm_n + gm_p) at VDD/2. noise is the rms noise of each decision alone and
    held that of the noise drawn once a search. Returns arrays of the code found and the offsets
    before the trim (mid-code) and after it at VDD/2, 0.3 V and VDD - 0.3 V.
    """
    rng = numpy.random.default_rng(seed)
    pairs = rng.multivariate_normal(spread.V_os_mean, spread.V_os_covariance, size=draws)
    units = 1 + spread.sigma_unit * rng.standard_normal((draws, (1 << BITS) - 1))
    halves = 1 + spread.sigma_unit * rng.standard_normal(draws)
    common = 1 + spread.sigma_common * rng.standard_normal(draws)
    slow = held * rng.standard_normal(draws)
    names = ("code", "untrimmed", "trimmed", "rail_low", "rail_high", "V_os_n", "V_os_p", "I_trim")
    result = {name: numpy.empty(draws) for name in names}
    for index in range(draws):
        V_os_n, V_os_p = pairs[index]
        V_os = offset(V_os_n, V_os_p, weight_n, 1 - weight_n)
        scale = I_u * common[index]
        groups, first = [], 0
        for bit in range(BITS):
            groups.append(scale * float(numpy.sum(units[index, first:first + (1 << bit)])))
            first += 1 << bit
        half = I_half * common[index] * halves[index]
        mid = Trim(tuple(groups), half, Gm_mid)
        code, left = trimmed(V_os, mid, noise, rng, slow[index])
        result["code"][index] = code
        result["untrimmed"][index] = V_os + mid.voltage(MID_CODE)
        result["trimmed"][index] = left
        result["rail_low"][index] = V_os_p + Trim(tuple(groups), half, Gm_low).voltage(code)
        result["rail_high"][index] = V_os_n + Trim(tuple(groups), half, Gm_high).voltage(code)
        result["V_os_n"][index] = V_os_n
        result["V_os_p"][index] = V_os_p
        result["I_trim"][index] = mid.voltage(code) * Gm_mid
    return result


def offset_across(V_os_n, V_os_p, I_trim, gm_n, gm_p):
    """Offset after the trim at each common-mode level, one row a draw.

    V_os_n, V_os_p and I_trim (ITRN less ITRP in drive) hold one value a draw; gm_n and gm_p one a
    level. The trim's current meets the whole Gm at each level, so its share scales as 1 / Gm.
    """
    gm_n = numpy.asarray(gm_n, dtype=float)
    gm_p = numpy.asarray(gm_p, dtype=float)
    total = gm_n + gm_p
    if numpy.any(total <= 0):
        raise ModelError("neither pair conducts at some level")
    V_os_n, V_os_p, I_trim = (numpy.asarray(x, dtype=float)[:, None] for x in (V_os_n, V_os_p, I_trim))
    return (gm_n * V_os_n + gm_p * V_os_p + I_trim) / total


# SETTLING

def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = numpy.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings
    result = numpy.eye(len(matrix))
    term = numpy.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def network(amplifier, load=(R_col, C_col)):
    """State matrix and input columns of the linear part.

    States: v_inp, i_out (the transconductor behind f_nd), v_aout, v_out, then the column's
    nodes. Inputs: the source voltage and the transconductor's target current.
    """
    resistances, capacitances = load
    if len(resistances) != len(capacitances) or min(capacitances) <= 0 or min(resistances) <= 0:
        raise ModelError("the column needs a positive resistance and capacitance in each section")
    R_sw = max(amplifier.R_sw, 1e-3)
    C_route = max(amplifier.C_route, 1e-15)
    nodes = [amplifier.C_out, C_route] + list(capacitances)
    resistors = [(0, 1, R_sw)] + [(index + 1, index + 2, r) for index, r in enumerate(resistances)]
    size = 2 + len(nodes)
    a = numpy.zeros((size, size))
    b = numpy.zeros((size, 2))

    # input pole
    if amplifier.C_in > 0:
        a[0, 0] = -1 / (R_in * amplifier.C_in)
        b[0, 0] = 1 / (R_in * amplifier.C_in)

    # non-dominant pole
    tau = 1 / (2 * math.pi * amplifier.f_nd)
    a[1, 1] = -1 / tau
    b[1, 1] = 1 / tau

    # output node and column
    a[2, 1] = 1 / amplifier.C_out
    for first, second, resistance in resistors:
        i, j = first + 2, second + 2
        a[i, i] -= 1 / (resistance * nodes[first])
        a[i, j] += 1 / (resistance * nodes[first])
        a[j, j] -= 1 / (resistance * nodes[second])
        a[j, i] += 1 / (resistance * nodes[second])
    return a, b


def discrete(a, b, dt):
    """Exact zero-order-hold discretisation, from the exponential of the augmented matrix."""
    size, inputs = b.shape
    augmented = numpy.zeros((size + inputs, size + inputs))
    augmented[:size, :size] = a
    augmented[:size, size:] = b
    exponential = expm(augmented * dt)
    return exponential[:size, :size], exponential[:size, size:]


def source(time, start, low, high):
    """VIN with its 50 ns edge from low to high at start."""
    share = numpy.clip((numpy.asarray(time) - start) / t_edge, 0.0, 1.0)
    return low + (high - low) * share


def step_response(amplifier, low, high, window, start=0.0, steps=STEPS, load=(R_col, C_col)):
    """Column voltage for a step of VIN from low to high, at a fixed number of time steps.

    The linear part is integrated exactly over each step, and the transconductor's target
    current is held over the step, so the column's short time constants need no small steps.
    The loop starts settled at low, with the trim's offset.
    """
    if amplifier.I_source <= 0 or amplifier.I_sink <= 0:
        raise ModelError(f"the trim's difference {amplifier.difference:g} A leaves no slew current")
    a, b = network(amplifier, load)
    time = numpy.linspace(0.0, start + window, steps + 1)
    dt = time[1] - time[0]
    a_d, b_d = discrete(a, b, dt)
    state = numpy.full(len(a), low - amplifier.balance(low))
    state[0] = low
    state[1] = 0.0
    v_source = source(time, start, low, high)
    column = numpy.empty(len(time))
    charge = 0.0
    waited = None
    for index in range(len(time)):
        column[index] = state[-1]
        v_inp = state[0] if amplifier.C_in > 0 else v_source[index]
        v_aout = state[2]
        wanted, top = amplifier.currents(v_inp - v_aout, 0.5 * (v_inp + v_aout))

        # XMN8 carries top - wanted, and codes up to 15 ask it to carry that backwards late in a
        # rising step. It turns off instead, so the output gets XMP6's current alone and ITRN
        # takes the rest, up to Q_trn. Once ITRN has given that back, the bottom booster still
        # needs t_gate to lift XMN8's gate from VSS, and the output keeps XMP6's current until then.
        shortfall = top - wanted
        if charge > 0 or shortfall < 0:
            target = top
            charge = min(max(charge - shortfall * dt, 0.0), amplifier.Q_trn)
            waited = 0.0
        elif waited is not None and waited < amplifier.t_gate:
            target = top
            waited += dt
        else:
            target = wanted
            waited = None
        state = a_d @ state + b_d @ numpy.array([v_source[index], target])
    return time, column


def settle_time(amplifier, low, high, window, start=0.0, steps=STEPS, load=(R_col, C_col), band=BAND):
    """Time from the step until the column last leaves the band about its level at window end."""
    time, column = step_response(amplifier, low, high, window, start, steps, load)
    return measure.settle_time(list(time), list(column), start, start + window, low, high, band=band)


def slew_rates(amplifier):
    """Rising and falling slew rates of the loaded output, V/s."""
    capacitance = amplifier.C_out + amplifier.C_route + sum(C_col)
    return amplifier.I_source / capacitance, amplifier.I_sink / capacitance


# NOISE

def integrated_noise(frequency, density, low=None, high=None):
    """rms of a noise density (V/sqrt(Hz)) between low and high, trapezoids on the power.

    ngspice has no periodic noise analysis, and its devices make no noise in a transient, so
    the noise of the clocked search is an estimate (see decision_weight).
    """
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or len(frequency) != len(power):
        raise ModelError("a noise spectrum needs two points or more, as many densities as frequencies")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise ModelError("noise frequencies must rise")
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ModelError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    grid = numpy.unique(numpy.concatenate(([low, high], frequency[(frequency > low) & (frequency < high)])))
    return rms_on_grid(frequency, power, grid)


def rms_on_grid(frequency, power, grid, weight=1.0):
    """rms of a noise power, times weight, over a rising grid, trapezoids on the power.

    The power is interpolated on log frequency, as the sweep is logarithmic.
    """
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(numpy.maximum(power, 1e-60))))
    weighted = values * weight
    return math.sqrt(float(numpy.sum(0.5 * (weighted[1:] + weighted[:-1]) * numpy.diff(grid))))


# The ota decides open loop with SW_OUT open. AOUT's open-loop pole lies far below 1 / T_bit, so
# AOUT integrates the input over a decision and the comparator reads its mean over T_bit:
#
#   |H(f)|^2 = sinc^2(pi f T_bit)
#   sigma_decision^2 = integral from 1 / T_search to infinity of S_in(f) |H(f)|^2 df
#   sigma_held^2     = integral from f_0 to 1 / T_search of S_in(f) |H(f)|^2 df
#
# with S_in the density referred to VIN open loop. Noise below 1 / T_search hardly moves within
# one search, so it is drawn once a search and added to every decision, while each decision
# draws its own sigma_decision. f_0 is the first frequency of the noise sweep.
T_BIT = 16e-6      # one decision, 16 clocks at 1 MHz, s
T_SEARCH = 100e-6  # the whole search, s


def decision_weight(frequency, T_bit=T_BIT):
    """|H(f)|^2 = sinc^2(pi f T_bit) of a decision that takes the mean of its input over T_bit."""
    return numpy.sinc(numpy.asarray(frequency, dtype=float) * T_bit) ** 2


def held_band(T_search=T_SEARCH):
    """Frequency below which the noise is one value for a whole search, Hz."""
    return 1 / T_search


def open_loop_pole(frequency, gain, least=MIN_OPEN_LOOP_GAIN):
    """DC gain and dominant pole of an open-loop gain magnitude over a rising frequency sweep.

    The gain at the lowest frequency is taken as A0, and the pole is where the gain first falls
    3 dB below it, on log frequency. A sweep that starts less than a decade below the pole would
    read A0 low, so it is refused.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(gain) or not numpy.all(numpy.isfinite(gain) & (gain > 0)):
        raise ModelError("a gain table needs two points or more, one positive gain a frequency")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise ModelError("gain frequencies must be positive and rise")
    A0 = gain[0]
    if A0 <= least:
        raise ModelError(f"open-loop gain {A0:g} is not above {least:g}")
    below = numpy.nonzero(gain < A0 / math.sqrt(2))[0]
    if not len(below):
        raise ModelError(f"the gain never falls 3 dB below {A0:g} up to {frequency[-1]:g} Hz")
    after = below[0]
    level = math.log(A0 / math.sqrt(2))
    share = (math.log(gain[after - 1]) - level) / (math.log(gain[after - 1]) - math.log(gain[after]))
    pole = math.exp(math.log(frequency[after - 1]) + share * math.log(frequency[after] / frequency[after - 1]))
    if pole < 10 * frequency[0]:
        raise ModelError(f"the pole at {pole:g} Hz lies within a decade of the sweep's start, {frequency[0]:g} Hz")
    return float(A0), pole


def loop_band(gm, capacitance):
    """Unity-gain bandwidth of the drive loop, Gm / (2 pi C), Hz."""
    return gm / (2 * math.pi * capacitance)
