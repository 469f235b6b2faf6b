# ------------------------------------------------------------------------------
# test_measure.py : measurements against signals of known answer
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bodpga import measure
from bodpga.measure import MeasurementError

TONE = 2e6


def sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def ngspice_time(stop, step, seed):
    """Uneven time points like those of a transient run, fixed seed."""
    generator = np.random.default_rng(seed)
    steps     = step * generator.uniform(0.3, 1.0, int(2 * stop / step))
    time      = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def poles(frequency, gain, *corners):
    response = gain * np.ones(len(frequency), dtype=complex)
    for corner in corners:
        response = response / (1 + 1j * frequency / corner)
    return response


def crossover(gain, *corners):
    """Unity gain frequency and phase margin of a loop of real poles."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(poles(np.array([middle]), gain, *corners)[0]) > 1:
            low = middle
        else:
            high = middle
    phase = sum(math.degrees(math.atan(low / corner)) for corner in corners)
    return low, 180.0 - phase


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def test_gain_of_single_pole():
    frequency = sweep(1e3, 1e9, 20)
    h         = poles(frequency, 10.0, 1e6)
    expected  = 20 - 10 * math.log10(1 + 4)
    assert measure.gain_db(frequency, h, TONE) == pytest.approx(expected,
                                                                abs=0.01)
    assert measure.gain_db(frequency, 2 * h, TONE) \
        == pytest.approx(expected + 6.0206, abs=0.01)


def test_gain_interpolates_in_log_frequency():
    frequency = np.array([1e3, 1e4, 1e5])
    h         = 1.0 / frequency
    assert measure.gain_db(frequency, h, 2e3) \
        == pytest.approx(-20 * math.log10(2e3), abs=1e-9)


def test_gain_outside_data_fails():
    frequency = sweep(1e3, 1e6, 10)
    with pytest.raises(MeasurementError, match="outside the data"):
        measure.gain_db(frequency, np.ones(len(frequency)), TONE)


def test_gain_of_zero_fails():
    frequency = sweep(1e3, 1e7, 10)
    with pytest.raises(MeasurementError, match="zero"):
        measure.gain_db(frequency, np.zeros(len(frequency)), TONE)


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------

def test_bandwidth_of_single_pole():
    frequency = sweep(1e4, 1e9, 20)
    expected  = 10e6 * math.sqrt(10 ** 0.3 - 1)
    assert measure.bandwidth_3db(frequency, poles(frequency, 10.0, 10e6)) \
        == pytest.approx(expected, rel=2e-3)


def test_bandwidth_takes_first_fall_after_peaking():
    frequency = sweep(1e4, 1e9, 50)
    s         = 1j * frequency / 20e6
    h         = 4.0 / (1 + s / 1.5 + s * s)
    fine      = sweep(1e4, 1e9, 20000)
    fine_db   = 20 * np.log10(np.abs(4.0 / (1 + 1j * fine / 30e6
                                            - (fine / 20e6) ** 2)))
    expected  = fine[np.argmax(fine_db <= fine_db[0] - 3)]
    assert measure.bandwidth_3db(frequency, h) \
        == pytest.approx(expected, rel=2e-3)


def test_bandwidth_reports_first_falling_edge():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    level_db  = np.array([0.0, 0.0, -5.0, 0.0, 0.0, -10.0])
    assert measure.bandwidth_3db(frequency, 10 ** (level_db / 20)) \
        == pytest.approx(10 ** 4.6, rel=1e-9)


def test_bandwidth_never_falling_fails():
    frequency = sweep(1e3, 1e7, 10)
    with pytest.raises(MeasurementError, match="never falls 3 dB"):
        measure.bandwidth_3db(frequency, poles(frequency, 1.0, 50e6))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_input_noise_divides_by_gain_at_tone():
    frequency = sweep(1e4, 1e9, 10)
    h         = poles(frequency, 10.0, 5e6)
    onoise    = 20e-9 * np.sqrt(1 + 1e6 / frequency) * np.abs(h)
    expected  = 20 * math.sqrt(1.5)
    assert measure.input_noise_nv(frequency, onoise, h, TONE) \
        == pytest.approx(expected, rel=5e-3)
    assert measure.input_noise_nv(frequency, onoise, 2 * h, TONE) \
        == pytest.approx(expected / 2, rel=5e-3)


def test_input_noise_needs_positive_density():
    frequency = sweep(1e4, 1e9, 10)
    onoise    = np.full(len(frequency), 1e-7)
    onoise[3] = 0.0
    with pytest.raises(MeasurementError, match="not positive"):
        measure.input_noise_nv(frequency, onoise, np.ones(len(frequency)),
                               TONE)


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

def distorted(time, amplitude, hd3):
    phase = 2 * np.pi * TONE * time
    return 0.05 + amplitude * np.sin(phase + 0.3) \
        + amplitude * 10 ** (hd3 / 20) * np.sin(3 * phase + 1.1)


def test_hd3_of_known_third_harmonic():
    time    = ngspice_time(12 / TONE, 1 / (200 * TONE), seed=1)
    early   = time < 3.5 / TONE
    phase   = 2 * np.pi * TONE * time
    v       = np.where(early, distorted(time, 0.6, -30.0),
                       distorted(time, 0.3, -46.0))
    v       = v + 0.03 * np.sin(2 * phase) + 0.01 * np.sin(5 * phase)
    assert measure.hd3_dbc(time, v, TONE, 8) == pytest.approx(-46.0, abs=0.1)
    assert measure.fundamental_amplitude(time, v, TONE, 8) \
        == pytest.approx(0.3, rel=1e-3)


def test_hd3_of_coarse_record_reads_low():
    time = np.arange(8 * 24 + 1) / (24 * TONE)
    assert measure.hd3_dbc(time, distorted(time, 0.3, -46.0), TONE, 8) \
        == pytest.approx(-46.40, abs=0.03)


def test_hd3_record_too_short_fails():
    time = np.linspace(0, 7.5 / TONE, 800)
    with pytest.raises(MeasurementError, match="7.500 periods of f0, 8"):
        measure.hd3_dbc(time, distorted(time, 0.3, -46.0), TONE, 8)


def test_hd3_needs_whole_periods():
    time = np.linspace(0, 10 / TONE, 800)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.hd3_dbc(time, distorted(time, 0.3, -46.0), TONE, 7.5)


def test_hd3_without_tone_fails():
    time = np.linspace(0, 10 / TONE, 800)
    with pytest.raises(MeasurementError, match="no tone"):
        measure.hd3_dbc(time, np.full(len(time), 0.9), TONE, 8)


# ------------------------------------------------------------------------------
# Tone gain
# ------------------------------------------------------------------------------

def tone_pair(time, gain_db, t_start):
    phase = 2 * np.pi * TONE * time
    gain  = np.where(time < t_start - 0.5 / TONE, 1.0, 10 ** (gain_db / 20))
    vin   = 0.9 + 0.03 * np.sin(phase)
    vout  = 0.1 + 0.03 * gain * np.sin(phase - 1.2) \
        + 0.001 * np.sin(3 * phase)
    return vout, vin


def test_tone_gain_over_whole_periods():
    time       = ngspice_time(16.7 / TONE, 1 / (100 * TONE), seed=2)
    t_start    = 10 / TONE
    vout, vin  = tone_pair(time, 19.8, t_start)
    assert measure.tone_gain_db(time, vout, vin, TONE, t_start) \
        == pytest.approx(19.8, abs=2e-3)
    assert measure.tone_gain_db(time, vin, vout, TONE, t_start) \
        == pytest.approx(-19.8, abs=2e-3)


def test_tone_gain_with_exactly_four_periods():
    time      = np.linspace(0, 6 / TONE, 1201)
    vout, vin = tone_pair(time, -3.0, 2 / TONE)
    assert measure.tone_gain_db(time, vout, vin, TONE, 2 / TONE) \
        == pytest.approx(-3.0, abs=2e-3)


def test_tone_gain_with_too_few_periods_fails():
    time      = np.linspace(0, 6 / TONE, 1201)
    vout, vin = tone_pair(time, 6.0, 2.1 / TONE)
    with pytest.raises(MeasurementError, match="3.900 periods"):
        measure.tone_gain_db(time, vout, vin, TONE, 2.1 / TONE)


def test_tone_gain_start_outside_record_fails():
    time      = np.linspace(0, 6 / TONE, 1201)
    vout, vin = tone_pair(time, 6.0, 0.0)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.tone_gain_db(time, vout, vin, TONE, -1e-6)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("loop", [(1000.0, 1e5, 1.5e8),
                                  (300.0, 2e5, 5e7),
                                  (30.0, 1e6, 3e6)])
def test_two_pole_margin_matches_analysis(loop):
    frequency = sweep(1e3, 1e10, 10)
    t         = poles(frequency, *loop)
    unity, margin = crossover(*loop)
    assert measure.phase_margin_deg(frequency, t) \
        == pytest.approx(margin, abs=0.5)
    assert measure.unity_gain_hz(frequency, t) == pytest.approx(unity,
                                                                rel=0.01)


def test_margin_past_180_degrees_is_negative():
    loop      = (1e4, 1e5, 1e6, 2e6)
    frequency = sweep(1e3, 1e10, 20)
    unity, margin = crossover(*loop)
    assert margin < -20
    assert measure.phase_margin_deg(frequency, poles(frequency, *loop)) \
        == pytest.approx(margin, abs=0.5)


def test_inverted_loop_gain_fails():
    frequency = sweep(1e3, 1e10, 10)
    with pytest.raises(MeasurementError, match="wrong sign"):
        measure.phase_margin_deg(frequency,
                                 -poles(frequency, 1000.0, 1e5, 1.5e8))


def test_loop_gain_below_one_fails():
    frequency = sweep(1e3, 1e10, 10)
    with pytest.raises(MeasurementError, match="must exceed 1"):
        measure.unity_gain_hz(frequency, poles(frequency, 0.5, 1e5))


def test_loop_gain_never_reaching_one_fails():
    frequency = sweep(1e3, 1e6, 10)
    with pytest.raises(MeasurementError, match="never falls to 1"):
        measure.phase_margin_deg(frequency, poles(frequency, 1000.0, 1e5))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_takes_last_exit_of_the_band():
    time = np.array([0, 0.5, 1, 2, 3, 4, 5, 6, 7, 8, 10, 15, 19, 19.5, 20])
    v    = np.array([0, 0.2, 0.5, 0.8, 0.95, 0.9, 0.91, 0.875, 0.9, 0.905,
                     0.9, 0.9, 0.9, 0.9, 0.9])
    assert measure.settle_time(time * 1e-6, v, 1e-6, 0.02) \
        == pytest.approx(5.2e-6, rel=1e-9)


def test_settle_from_above_uses_upper_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0, 20.0])
    v    = np.array([2.0, 1.5, 1.1, 1.0, 1.0, 1.0])
    assert measure.settle_time(time, v, 0.0, 0.2) \
        == pytest.approx(1.75, rel=1e-9)
    assert measure.settle_time(time, 2 - v, 0.0, 0.2) \
        == pytest.approx(1.75, rel=1e-9)


def test_settle_with_given_final_value():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0, 20.0])
    v    = np.array([0.0, 0.5, 0.8, 0.95, 0.95, 0.95])
    assert measure.settle_time(time, v, 0.0, 0.1, final=1.0) \
        == pytest.approx(2 + 0.1 / 0.15, rel=1e-9)
    assert measure.settle_time(time, v, 0.0, 0.1) \
        == pytest.approx(2 + 0.05 / 0.15, rel=1e-9)


def test_settle_of_exponential():
    time = np.linspace(0, 20e-6, 20001)
    v    = 0.9 * (1 - np.exp(-time / 1e-6))
    assert measure.settle_time(time, v, 0.0, 0.009) \
        == pytest.approx(1e-6 * math.log(100), rel=1e-3)


def test_settle_is_zero_when_already_in_band():
    time = np.linspace(0, 10, 11)
    v    = np.array([5, 3, 1, 1, 1, 1, 1, 1, 1, 1, 1], dtype=float)
    assert measure.settle_time(time, v, 2.0, 0.1) == 0.0


def test_settle_fails_when_not_settled():
    time = np.linspace(0, 20e-6, 21)
    with pytest.raises(MeasurementError, match="did not settle"):
        measure.settle_time(time, 0.045 * time / 1e-6, 1e-6, 0.02)


def test_settle_needs_positive_tolerance():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasurementError, match="tolerance"):
        measure.settle_time(time, np.ones(11), 1.0, 0.0)


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[48.5, 60.0], [60.0, 48.5]])
def test_worst_min_in_either_order(values):
    assert measure.worst_min(values) == 48.5


@pytest.mark.parametrize("values, expected", [([0.2, -0.7], -0.7),
                                              ([-0.7, 0.2], -0.7),
                                              ([0.7, -0.2], 0.7),
                                              ([-0.2, 0.7], 0.7)])
def test_worst_abs_keeps_sign_in_either_order(values, expected):
    assert measure.worst_abs(values) == expected


@pytest.mark.parametrize("worst", [measure.worst_min, measure.worst_abs])
def test_worst_of_nothing_or_nan_fails(worst):
    with pytest.raises(MeasurementError, match="no values"):
        worst([])
    with pytest.raises(MeasurementError, match="NaN"):
        worst([1.0, float("nan")])


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def test_nan_in_trace_fails():
    frequency = sweep(1e3, 1e7, 10)
    h         = np.ones(len(frequency))
    h[2]      = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.gain_db(frequency, h, TONE)


def test_lengths_must_agree():
    frequency = sweep(1e3, 1e7, 10)
    with pytest.raises(MeasurementError, match="the scale"):
        measure.gain_db(frequency, np.ones(len(frequency) - 1), TONE)


def test_single_point_is_too_short():
    with pytest.raises(MeasurementError, match="at least 2"):
        measure.gain_db([2e6], [1.0], TONE)


def test_measurement_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


# ------------------------------------------------------------------------------
# Settling to a moving reference
# ------------------------------------------------------------------------------

def test_settle_to_target_follows_the_reference():
    time   = np.linspace(0.0, 10.0, 11)
    target = np.minimum(time, 5.0)
    v      = target + np.array([0, 0, 0, 0, 0, 0.5, -0.3, 0.05, 0, 0, 0])
    settle, settled = measure.settle_to_target(time, v, target, 1.0, 0.1)
    assert settled
    assert settle == pytest.approx(6.0 + 0.2 / 0.35 * 1.0 - 1.0)


def test_settle_to_target_from_above_and_below():
    time   = np.linspace(0.0, 4.0, 5)
    target = np.ones(5)
    above, _ = measure.settle_to_target(time, target + [0, 1, 0.5, 0, 0],
                                        target, 0.0, 0.25)
    below, _ = measure.settle_to_target(time, target - [0, 1, 0.5, 0, 0],
                                        target, 0.0, 0.25)
    assert above == pytest.approx(2.5)
    assert below == pytest.approx(2.5)


def test_settle_to_target_that_never_settles():
    time   = np.linspace(0.0, 12.0, 13)
    target = np.full(13, 0.9)
    settle, settled = measure.settle_to_target(time, target + 0.38, target,
                                               1.0, 0.02)
    assert not settled
    assert settle == pytest.approx(11.0)


def test_settle_to_target_rejects_a_short_reference():
    with pytest.raises(measure.MeasurementError, match="target"):
        measure.settle_to_target(np.arange(4.0), np.zeros(4), np.zeros(3),
                                 0.0, 0.1)
