# ------------------------------------------------------------------------------
# measure.py : gain, bandwidth, distortion and loop measurements
# ------------------------------------------------------------------------------

import math

import numpy as np

FFT_POINTS        = 4096     # least resampled points, a power of two
POINTS_PER_PERIOD = 64       # least resampled points per period
TONE_MIN_PERIODS  = 4
SETTLE_TAIL       = 0.05     # share of the record taken as settled

# Periods are counted with this slack so a record ending exactly on a period
# boundary is not cut short by rounding
PERIOD_SLACK      = 1e-6

# A tone whose bin is this far below the peak sample is taken as absent
TONE_FLOOR        = 1e-9


class MeasurementError(ValueError):
    """A measurement cannot be made on the data given."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} = {number} is not finite")
    return number


def _scale(name, values, minimum=2):
    array = np.asarray(values)
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if np.iscomplexobj(array):
        raise MeasurementError(f"{name} must be real")
    array = array.astype(float)
    if len(array) < minimum:
        raise MeasurementError(
            f"{name} holds {len(array)} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(array) < 0):
        raise MeasurementError(f"{name} is not monotonic")
    if array[-1] <= array[0]:
        raise MeasurementError(f"{name} spans no interval")
    return array


def _frequency(values):
    frequency = _scale("frequency", values)
    if frequency[0] <= 0:
        raise MeasurementError(
            f"frequency starts at {frequency[0]:g} Hz, a log scale needs "
            f"positive values")
    return frequency


def _trace(name, values, length, real=False):
    array = np.asarray(values)
    if array.ndim != 1 or len(array) != length:
        raise MeasurementError(
            f"{name} holds {array.size} values, the scale {length}")
    if real and np.iscomplexobj(array):
        raise MeasurementError(f"{name} must be real")
    array = array.astype(float if real else complex)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _scalar_complex(name, value):
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} = {value!r} is not a number") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise MeasurementError(f"{name} = {number} is not finite")
    return number


def _periods(value):
    count = _scalar("periods", value)
    if count < 1 or not count.is_integer():
        raise MeasurementError(
            f"periods = {value!r} must be a whole number of at least 1")
    return int(count)


def _tone_frequency(value):
    f0 = _scalar("f0", value)
    if f0 <= 0:
        raise MeasurementError(f"f0 = {f0:g} Hz must be positive")
    return f0


def _magnitude_db(name, h):
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasurementError(f"{name} is zero at some frequency")
    return 20 * np.log10(magnitude)


def _first_crossing(log_frequency, values, level):
    """Log frequency where values, above level at the start, first fall to it.

    Returns the crossing and the index and fraction of the step it lies in,
    or None twice when values never fall.
    """
    below = np.nonzero(values <= level)[0]
    if len(below) == 0:
        return None, None
    i = int(below[0])
    fraction = (values[i - 1] - level) / (values[i - 1] - values[i])
    crossing = log_frequency[i - 1] + fraction * (log_frequency[i]
                                                  - log_frequency[i - 1])
    return crossing, (i, fraction)


def _at_log_frequency(frequency, values, f0):
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasurementError(
            f"f0 = {f0:g} Hz is outside the data "
            f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")
    return float(np.interp(math.log10(f0), np.log10(frequency), values))


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def gain_db(freq, h, f0):
    """|h| in dB at f0, interpolated linearly in log frequency."""
    frequency = _frequency(freq)
    h         = _trace("h", h, len(frequency))
    f0        = _tone_frequency(f0)
    return _at_log_frequency(frequency, _magnitude_db("h", h), f0)


def bandwidth_3db(freq, h):
    """First frequency where |h| is 3 dB below its value at the lowest one.

    Interpolated linearly in log frequency and dB.
    """
    frequency    = _frequency(freq)
    magnitude_db = _magnitude_db("h", _trace("h", h, len(frequency)))
    level        = magnitude_db[0] - 3.0

    crossing, _ = _first_crossing(np.log10(frequency), magnitude_db, level)
    if crossing is None:
        raise MeasurementError(
            f"|h| never falls 3 dB below its value at {frequency[0]:g} Hz "
            f"(it is {magnitude_db[-1] - magnitude_db[0]:+.2f} dB at "
            f"{frequency[-1]:g} Hz)")
    return float(10 ** crossing)


def input_noise_nv(freq, onoise, h, f0):
    """Output noise density at f0 over |h| at f0, in nV/rtHz.

    onoise is in V/rtHz and is interpolated linearly in log-log.
    """
    frequency = _frequency(freq)
    onoise    = _trace("onoise", onoise, len(frequency), real=True)
    h         = _trace("h", h, len(frequency))
    f0        = _tone_frequency(f0)
    if np.any(onoise <= 0):
        raise MeasurementError("onoise holds values that are not positive")

    noise = 10 ** _at_log_frequency(frequency, np.log10(onoise), f0)
    gain  = 10 ** (_at_log_frequency(frequency, _magnitude_db("h", h), f0)
                   / 20)
    return float(noise / gain * 1e9)


def value_at(freq, h, f0):
    """Complex h at f0, with log magnitude and unwrapped phase interpolated
    linearly in log frequency."""
    frequency = _frequency(freq)
    h         = _trace("h", h, len(frequency))
    f0        = _tone_frequency(f0)
    magnitude = _at_log_frequency(frequency, _magnitude_db("h", h), f0)
    phase     = _at_log_frequency(frequency, np.unwrap(np.angle(h)), f0)
    return complex(10 ** (magnitude / 20) * np.exp(1j * phase))


def shunt_capacitance(freq, z, f0):
    """Capacitance of the admittance 1/z at f0, in F."""
    admittance  = 1 / value_at(freq, z, f0)
    capacitance = admittance.imag / (2 * math.pi * _tone_frequency(f0))
    if capacitance <= 0:
        raise MeasurementError(
            f"the admittance at {f0:g} Hz is not capacitive "
            f"({admittance:.4g} S)")
    return capacitance


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def _loop_crossover(freq, t):
    frequency    = _frequency(freq)
    t            = _trace("t", t, len(frequency))
    magnitude_db = _magnitude_db("t", t)

    if magnitude_db[0] <= 0:
        raise MeasurementError(
            f"|T| = {abs(t[0]):.3g} at {frequency[0]:g} Hz, the loop gain "
            f"must exceed 1 at the lowest frequency")
    if t[0].real <= 0:
        raise MeasurementError(
            f"Re(T) = {t[0].real:.3g} at {frequency[0]:g} Hz is not positive, "
            f"the loop has positive feedback or T has the wrong sign "
            f"(closed loop is 1/(1+T))")

    # Unwrap from the lowest frequency, where the phase lies within 90 deg
    phase = np.degrees(np.unwrap(np.angle(t)))

    log_frequency = np.log10(frequency)
    crossing, where = _first_crossing(log_frequency, magnitude_db, 0.0)
    if crossing is None:
        raise MeasurementError(
            f"|T| never falls to 1 (it is {abs(t[-1]):.3g} at "
            f"{frequency[-1]:g} Hz)")
    i, fraction = where
    phase_at = phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    return float(10 ** crossing), float(180.0 + phase_at)


def phase_margin_deg(freq, t):
    """180 deg plus the phase of T where |T| first falls to 1.

    t is the return ratio with closed loop = 1/(1+T).
    """
    return _loop_crossover(freq, t)[1]


def unity_gain_hz(freq, t):
    """Frequency where |T| first falls to 1, interpolated in log frequency."""
    return _loop_crossover(freq, t)[0]


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def _uniform(time, values, start, window, points):
    grid = start + window * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def _tone_present(name, samples, amplitude):
    peak = np.max(np.abs(samples))
    if peak == 0 or amplitude <= TONE_FLOOR * peak:
        raise MeasurementError(f"{name} holds no tone at f0")


def _last_periods(time, v, f0, periods):
    time    = _scale("time", time)
    v       = _trace("v", v, len(time), real=True)
    f0      = _tone_frequency(f0)
    periods = _periods(periods)

    window    = periods / f0
    available = (time[-1] - time[0]) * f0
    if available + PERIOD_SLACK < periods:
        raise MeasurementError(
            f"record holds {available:.3f} periods of f0, "
            f"{periods} asked")

    least  = math.ceil(math.log2(POINTS_PER_PERIOD * periods))
    points = max(FFT_POINTS, 1 << least)
    start  = max(time[-1] - window, time[0])
    _, samples = _uniform(time, v, start, window, points)

    spectrum = 2 * np.abs(np.fft.rfft(samples)) / points
    return samples, spectrum[periods], spectrum[3 * periods]


def fundamental_amplitude(time, v, f0, periods):
    """Peak amplitude of f0 over the last whole periods of the record."""
    samples, first, _ = _last_periods(time, v, f0, periods)
    _tone_present("v", samples, first)
    return float(first)


def hd3_dbc(time, v, f0, periods):
    """Third harmonic over the fundamental in dB.

    Takes the last whole periods of f0, resamples them uniformly and applies
    a coherent FFT with a rectangular window. The linear resampling lowers
    the third harmonic of a coarse record, by 0.4 dB at 24 points per period
    and 0.06 dB at 64, so a bench should bound its time step.
    """
    samples, first, third = _last_periods(time, v, f0, periods)
    _tone_present("v", samples, first)
    if third == 0:
        raise MeasurementError("third harmonic is exactly zero")
    return float(20 * math.log10(third / first))


def tone_gain_db(time, vout, vin, f0, t_start):
    """Gain of the tone f0 from vin to vout in dB.

    Both signals are taken over the same whole periods after t_start and
    compared by a single-bin DFT.
    """
    time    = _scale("time", time)
    vout    = _trace("vout", vout, len(time), real=True)
    vin     = _trace("vin", vin, len(time), real=True)
    f0      = _tone_frequency(f0)
    t_start = _scalar("t_start", t_start)
    if not time[0] <= t_start < time[-1]:
        raise MeasurementError(
            f"t_start = {t_start:g} s is outside the record "
            f"({time[0]:g} s to {time[-1]:g} s)")

    available = (time[-1] - t_start) * f0
    periods   = math.floor(available + PERIOD_SLACK)
    if periods < TONE_MIN_PERIODS:
        raise MeasurementError(
            f"{available:.3f} periods of f0 after t_start, "
            f"{TONE_MIN_PERIODS} needed")

    window = min(periods / f0, time[-1] - t_start)
    points = max(FFT_POINTS, POINTS_PER_PERIOD * periods)
    grid, out_samples = _uniform(time, vout, t_start, window, points)
    _, in_samples     = _uniform(time, vin, t_start, window, points)

    rotation = np.exp(-2j * np.pi * f0 * (grid - t_start))
    out_bin  = abs(np.sum(out_samples * rotation)) * 2 / points
    in_bin   = abs(np.sum(in_samples * rotation)) * 2 / points
    _tone_present("vin", in_samples, in_bin)
    _tone_present("vout", out_samples, out_bin)
    return float(20 * math.log10(out_bin / in_bin))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def _settle_record(time, v, t0, tolerance):
    time      = _scale("time", time)
    v         = _trace("v", v, len(time), real=True)
    t0        = _scalar("t0", t0)
    tolerance = _scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise MeasurementError(f"tolerance = {tolerance:g} must be positive")
    if not time[0] <= t0 < time[-1]:
        raise MeasurementError(
            f"t0 = {t0:g} s is outside the record "
            f"({time[0]:g} s to {time[-1]:g} s)")
    return time, v, t0, tolerance


def _last_exit(time, error, t0, tolerance):
    """Time after t0 at which error last leaves +- tolerance, ending inside."""
    outside = np.nonzero((time >= t0) & (np.abs(error) > tolerance))[0]
    if len(outside) == 0:
        return 0.0

    # The last sample lies in the band, so the step after i re-enters it
    i        = int(outside[-1])
    edge     = tolerance if error[i] > 0 else -tolerance
    fraction = (edge - error[i]) / (error[i + 1] - error[i])
    crossing = time[i] + fraction * (time[i + 1] - time[i])
    return float(crossing - t0)


def settle_time(time, v, t0, tolerance, final=None):
    """Time after t0 at which v last leaves final +- tolerance, in s.

    final defaults to the time average of the last 5% of the record. The
    result is 0 when v stays in the band from t0 on. The last 5% must lie
    inside the band, otherwise v did not settle.
    """
    time, v, t0, tolerance = _settle_record(time, v, t0, tolerance)

    tail_start  = time[-1] - SETTLE_TAIL * (time[-1] - time[0])
    tail_time   = np.concatenate(([tail_start], time[time > tail_start]))
    tail_values = np.interp(tail_time, time, v)
    if final is None:
        areas = 0.5 * (tail_values[1:] + tail_values[:-1]) * np.diff(tail_time)
        final = np.sum(areas) / (tail_time[-1] - tail_time[0])
    final = _scalar("final", final)

    tail_error = np.max(np.abs(tail_values - final))
    if tail_error > tolerance:
        raise MeasurementError(
            f"did not settle, the last 5% of the record strays "
            f"{tail_error:.3g} from {final:.6g}, beyond the "
            f"tolerance {tolerance:.3g}")

    return _last_exit(time, v - final, t0, tolerance)


def settle_to_target(time, v, target, t0, tolerance):
    """Time after t0 at which v last leaves target +- tolerance, in s.

    target is a trace on the same time points, so a reference that moves
    with the supply is followed. Returns the time and whether the record
    ends inside the band. A record that ends outside gives the span from t0
    to its end, which is a lower bound of the settling time.
    """
    time, v, t0, tolerance = _settle_record(time, v, t0, tolerance)
    target = _trace("target", target, len(time), real=True)

    error = v - target
    if abs(error[-1]) > tolerance:
        return float(time[-1] - t0), False
    return _last_exit(time, error, t0, tolerance), True


# ------------------------------------------------------------------------------
# Matching and coupling of a pair
# ------------------------------------------------------------------------------

def pair_difference(h_i, h_q):
    """Gain ratio |h_q| / |h_i| and phase of h_q against h_i in rad.

    The phase lies within -pi to pi.
    """
    h_i = _scalar_complex("h_i", h_i)
    h_q = _scalar_complex("h_q", h_q)
    if h_i == 0 or h_q == 0:
        raise MeasurementError(
            f"a channel has no gain (h_i = {h_i:.4g}, h_q = {h_q:.4g})")
    ratio = h_q / h_i
    return float(abs(ratio)), float(np.angle(ratio))


def image_rejection_db(g, phi):
    """10 log10((1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)).

    g is the ratio of the channels' gains and phi their phase difference in
    rad. Infinite for a perfect pair (g = 1, phi = 0).
    """
    g   = _scalar("g", g)
    phi = _scalar("phi", phi)
    if g <= 0:
        raise MeasurementError(f"g = {g:g} must be positive")

    # Written as squares, so a close pair loses no digits to cancellation
    half_sine = math.sin(phi / 2) ** 2
    image     = (1 - g) ** 2 + 4 * g * half_sine
    wanted    = (1 + g) ** 2 - 4 * g * half_sine
    if wanted <= 0:
        raise MeasurementError(
            f"g = {g:g} and phi = {math.degrees(phi):g} deg cancel the "
            f"wanted sideband, the channels are in antiphase")
    if image == 0:
        return math.inf
    return float(10 * math.log10(wanted / image))


def coupling_db(freq, victim, aggressor, f0):
    """|victim / aggressor| at f0 in dB, -inf where the victim is zero.

    The magnitude ratio is interpolated linearly in log frequency, so a
    victim that is exactly zero needs no logarithm.
    """
    frequency = _frequency(freq)
    victim    = _trace("victim", victim, len(frequency))
    aggressor = _trace("aggressor", aggressor, len(frequency))
    f0        = _tone_frequency(f0)
    if np.any(aggressor == 0):
        raise MeasurementError("aggressor is zero at some frequency")

    ratio = _at_log_frequency(frequency, np.abs(victim / aggressor), f0)
    if ratio == 0:
        return -math.inf
    return float(20 * math.log10(ratio))


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def _values(values):
    try:
        array = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("values must be real numbers") from None
    if array.ndim != 1 or len(array) == 0:
        raise MeasurementError("no values to take the worst of")
    if np.any(np.isnan(array)):
        raise MeasurementError("values hold NaN")
    return array


def worst_min(values):
    """The smallest value."""
    return float(np.min(_values(values)))


def worst_abs(values):
    """The value of largest magnitude, with its sign (first of a tie)."""
    array = _values(values)
    return float(array[int(np.argmax(np.abs(array)))])
