# ------------------------------------------------------------------------------
# model.py : gain, bandwidth and noise from block parameters
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

TONE_HZ    = 2e6
STEP_DB    = 2.5
CODES      = tuple(range(8))
EXTENSION  = -1              # the 0 dB code with every shunt on
TOP_CODE   = 7               # 20 dB, where bandwidth and noise are set
LOAD_WORDS = ("0000", "0001", "0011", "0111", "1111")


class ModelError(ValueError):
    """A parameter is missing or out of its physical range."""


# ------------------------------------------------------------------------------
# Gain codes
# ------------------------------------------------------------------------------

def check_code(code):
    if code != EXTENSION and code not in CODES:
        raise ModelError(f"code {code!r} is not one of -1 to 7")
    return code


def degen(code):
    """The degeneration bit, high for the four lowest codes."""
    return 1 if check_code(code) <= 3 else 0


def load_word(code):
    """load3..load0 as a string, thermometer coded."""
    shunts = 4 if check_code(code) == EXTENSION else 3 - code % 4
    return "0" * (4 - shunts) + "1" * shunts


def nominal_gain_db(code):
    return STEP_DB * (check_code(code) + 1)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """One corner's block figures, named as in the gain equation.

    gm      differential transconductance into M6, per degen state (S)
    f_a     node A pole of that transconductance, per degen state (Hz)
    n       copy ratio of M6 into the cascoded output branch
    rl_eff  output resistance of the half circuit, per load word (ohm)
    c_out   output capacitance with 2 pF, per load word (F)
    noise   output noise of each block at 2 MHz, 20 dB code (V/rtHz)
    """

    gm:     dict
    f_a:    dict
    n:      float
    rl_eff: dict
    c_out:  dict
    noise:  dict

    def __post_init__(self):
        for name, table, keys in (("gm",     self.gm,     (0, 1)),
                                  ("f_a",    self.f_a,    (0, 1)),
                                  ("rl_eff", self.rl_eff, LOAD_WORDS),
                                  ("c_out",  self.c_out,  LOAD_WORDS)):
            for key in keys:
                if key not in table:
                    raise ModelError(f"{name} has no value for {key!r}")
                _positive(f"{name}[{key!r}]", table[key],
                          zero=name == "c_out", infinite=name == "f_a")
        _positive("n", self.n)
        if not self.noise:
            raise ModelError("noise has no block")
        for block, value in self.noise.items():
            _positive(f"noise[{block!r}]", value, zero=True)


def _positive(name, value, zero=False, infinite=False):
    if not isinstance(value, (int, float)) or math.isnan(value) \
            or (math.isinf(value) and not infinite) \
            or value < 0 or (value == 0 and not zero):
        raise ModelError(f"{name} = {value!r} must be a positive number")


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def transconductance(p, state, f):
    """Gm(degen, f) = Gm / (1 + j f / f_A)"""
    return p.gm[state] / (1 + 1j * f / p.f_a[state])


def output_impedance(p, word, f):
    """Z_out(load, f) = RL,eff / (1 + j 2 pi f RL,eff C_out)"""
    rl = p.rl_eff[word]
    return rl / (1 + 2j * math.pi * f * rl * p.c_out[word])


def gain(p, code, f=TONE_HZ):
    """Av(code, f) = Gm(degen, f) N Z_out(load, f)"""
    return (transconductance(p, degen(code), f) * p.n
            * output_impedance(p, load_word(code), f))


def gain_db(p, code, f=TONE_HZ):
    return 20 * math.log10(abs(gain(p, code, f)))


def gain_error_db(p, code):
    return gain_db(p, code) - nominal_gain_db(code)


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------

def bandwidth_hz(p, code=TOP_CODE):
    """-3 dB frequency of the node A and output poles together.

    With a = 1/f_A^2 and b = 1/f_out^2, (1 + a f^2)(1 + b f^2) = 2 gives
    a b f^4 + (a + b) f^2 - 1 = 0.
    """
    word  = load_word(code)
    f_out = 1 / (2 * math.pi * p.rl_eff[word] * p.c_out[word]) \
        if p.c_out[word] > 0 else math.inf
    a = 1 / p.f_a[degen(code)] ** 2
    b = 1 / f_out ** 2
    if a == 0 or b == 0:
        return min(p.f_a[degen(code)], f_out)
    square = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b)) / (2 * a * b)
    return math.sqrt(square)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_currents(p):
    """Each block's output noise as a current at the M6 drains (A/rtHz).

    i_k = v_k / (N |Z_out|) at 2 MHz and the 20 dB code
    """
    z = abs(output_impedance(p, load_word(TOP_CODE), TONE_HZ))
    return {block: v / (p.n * z) for block, v in p.noise.items()}


def input_noise_terms(p):
    """Each block's noise referred to the input, i_k / |Gm| (V/rtHz)."""
    gm = abs(transconductance(p, degen(TOP_CODE), TONE_HZ))
    return {block: i / gm for block, i in noise_currents(p).items()}


def input_noise(p):
    """Root sum of the blocks' terms (V/rtHz)."""
    return math.sqrt(sum(v ** 2 for v in input_noise_terms(p).values()))


# ------------------------------------------------------------------------------
# Offset trim
# ------------------------------------------------------------------------------

# The spreads of the comparator's offset and of the DAC's major carry are
# mismatch figures with rows of their own. A corner's model takes them at
# those rows' limits, three sigma each, as the residual budget does.
COMPARATOR_SIGMA_V = 1e-3    # comparator offset row, sigma
CARRY_SIGMA_STEPS  = 0.15    # DAC carry row, sigma in steps

# A majority of three narrows a Gaussian decision's spread by about 1.5, not
# by the square root of 3. Flicker noise is not averaged at all, because the
# three votes lie 125 ns apart, so it is integrated from the slowest drift
# that a packet still sees after calibration.
MAJORITY_GAIN      = 1.5
FLICKER_LOW_HZ     = 1e3


@dataclass(frozen=True)
class Trim:
    """One corner's trim figures from the DAC and comparator benches.

    unit        current of one DAC unit (A)
    comparator  offset of the comparator without mismatch (V)
    flicker     K of the output's flicker density K/f, 20 dB code (V^2)
    """

    unit:       float
    comparator: float
    flicker:    float = 0.0

    def __post_init__(self):
        _positive("unit", self.unit)
        if not isinstance(self.comparator, (int, float)) \
                or not math.isfinite(self.comparator):
            raise ModelError(f"comparator = {self.comparator!r} must be a "
                             f"number")
        _positive("flicker", self.flicker, zero=True)


def trim_step(p, t, code):
    """Output step of one unit, I_unit RL,eff(load) (V)."""
    return t.unit * p.rl_eff[load_word(code)]


def output_noise_rms(p, code=TOP_CODE):
    """Output noise over the output pole's noise bandwidth (V rms).

    v = v_2MHz sqrt(pi/2 f_-3dB), the single-pole noise bandwidth, with the
    blocks' densities at 2 MHz taken as flat.
    """
    density = math.sqrt(sum(v ** 2 for v in p.noise.values()))
    return density * math.sqrt(math.pi / 2 * bandwidth_hz(p, code))


def flicker_coefficient(frequency, density, f_low, f_high=TONE_HZ):
    """K of a flicker density K/f over a flat floor, from two points (V^2).

    The output's spectrum is flat between its flicker corner and the output
    pole, so the excess at f_low over f_high is the flicker share. A
    spectrum falling less than its floor gives zero.
    """
    s_low  = float(np.interp(math.log10(f_low), np.log10(frequency),
                             density)) ** 2
    s_high = float(np.interp(math.log10(f_high), np.log10(frequency),
                             density)) ** 2
    if not (math.isfinite(s_low) and math.isfinite(s_high)):
        raise ModelError("the noise spectrum is not finite")
    return max(0.0, (s_low - s_high) / (1 / f_low - 1 / f_high))


def decision_noise_rms(p, t):
    """Output noise that a decision sees, split as white and flicker (V rms).

    white    the 2 MHz densities less the flicker share, over the output
             pole's noise bandwidth
    flicker  K ln(f_-3dB / FLICKER_LOW_HZ)
    """
    density2 = sum(v ** 2 for v in p.noise.values())
    white2   = max(0.0, density2 - t.flicker / TONE_HZ)
    f_3db    = bandwidth_hz(p, TOP_CODE)
    return {"white":   math.sqrt(white2 * math.pi / 2 * f_3db),
            "flicker": math.sqrt(t.flicker * math.log(f_3db
                                                      / FLICKER_LOW_HZ))}


def trim_residual_terms(p, t, code):
    """Terms of the residual output offset after calibration (V).

    half_step   0.5 I_unit RL,eff, after the rounding decision
    comparator  |offset| + 3 sigma
    dac         3 sigma of the major carry, in steps, times the step
    noise       3 sigma of the decision noise at the 20 dB code, its white
                part narrowed by the majority and its flicker part not; an
                estimate, since transient runs are noiseless
    """
    step  = trim_step(p, t, code)
    noise = decision_noise_rms(p, t)
    return {"half_step":  0.5 * step,
            "comparator": abs(t.comparator) + 3 * COMPARATOR_SIGMA_V,
            "dac":        3 * CARRY_SIGMA_STEPS * step,
            "noise":      3 * math.hypot(noise["white"] / MAJORITY_GAIN,
                                         noise["flicker"])}


def trim_residual(p, t, code):
    """Linear sum of the terms, as the residual budget adds them (V)."""
    return sum(trim_residual_terms(p, t, code).values())
