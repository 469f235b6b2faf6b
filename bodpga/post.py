# ------------------------------------------------------------------------------
# post.py : figures of each bench from its data files
# ------------------------------------------------------------------------------

import argparse
import contextlib
import math
import os
import sys

import numpy as np

from bodpga import measure
from bodpga.waveform import read_table

TONE_HZ          = 2e6
HD3_PERIODS      = 8
STARTUP_BAND     = 0.02      # V
DEFAULT_START    = 10e-6     # s
DEFAULT_RAMP_END = 1e-6      # s
STEP_DB          = 2.5
LOWEST_CODE      = -1        # the 0 dB extension code
HIGHEST_CODE     = 7

# The data files print nine digits or more, so a gain ratio is known to
# about 1e-8 and image rejection past about 160 dB is rounding, as is a Q
# output far below the I output. Figures past these bounds are printed at
# them, with a note.
IRR_CEILING      = 120.0     # dB
COUPLING_FLOOR   = -200.0    # dB


class SetupError(ValueError):
    """A bench was called without what it needs."""


# ------------------------------------------------------------------------------
# Common pieces
# ------------------------------------------------------------------------------

def read_code(environ=None):
    """The gain code from SIGNOFF_CODE, an integer from -1 to 7."""
    environ = os.environ if environ is None else environ
    text    = environ.get("SIGNOFF_CODE")
    if text is None:
        raise SetupError("SIGNOFF_CODE is not set, the nominal gain needs it")
    # A sweep by hand (signoff sim --at code=0,7) hands the code as "0.0".
    try:
        value = float(text.strip())
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value != round(value):
        raise SetupError(
            f"SIGNOFF_CODE = {text!r} is not an integer") from None
    code = int(value)
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise SetupError(
            f"SIGNOFF_CODE = {code} is outside {LOWEST_CODE} to "
            f"{HIGHEST_CODE}")
    return code


def nominal_gain_db(code):
    """Nominal gain of a code, 2.5 dB per step above 0 dB at code -1."""
    return STEP_DB * (code + 1)


def _table(folder, name, scale):
    table = read_table(os.path.join(folder, name))
    table.require_scale(scale)
    return table


@contextlib.contextmanager
def _about(path):
    try:
        yield
    except measure.MeasurementError as problem:
        raise measure.MeasurementError(f"{path}: {problem}") from None


def _transfer(table):
    vout = table.complex("vout")
    vin  = table.complex("vin")
    if np.any(vin == 0):
        raise measure.MeasurementError(f"{table.path}: vin is zero")
    return table.scale, vout / vin


def _gain_figures(gain):
    nominal = nominal_gain_db(read_code())
    return [("gain_db",       gain),
            ("gain_error_db", gain - nominal)]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bench_ac(folder, options):
    table        = _table(folder, "ac.dat", "frequency")
    frequency, h = _transfer(table)
    with _about(table.path):
        gain = measure.gain_db(frequency, h, TONE_HZ)
    return _gain_figures(gain)


def bench_bandwidth(folder, options):
    table        = _table(folder, "bandwidth.dat", "frequency")
    frequency, h = _transfer(table)
    with _about(table.path):
        bandwidth = measure.bandwidth_3db(frequency, h)
    return [("bw_mhz", bandwidth / 1e6)]


def bench_noise(folder, options):
    noise        = _table(folder, "noise.dat", "frequency")
    onoise       = noise.real("onoise")
    frequency, h = _transfer(_table(folder, "gain.dat", "frequency"))

    if len(frequency) != len(noise.scale) \
            or not np.allclose(frequency, noise.scale, rtol=1e-6, atol=0):
        raise SetupError(
            "noise.dat and gain.dat have different frequency points, "
            "run both sweeps alike")
    with _about(noise.path):
        noise_nv = measure.input_noise_nv(frequency, onoise, h, TONE_HZ)
    return [("irn_nv", noise_nv)]


def bench_hd3(folder, options):
    table = _table(folder, "hd3.dat", "time")
    vout  = table.real("vout")
    with _about(table.path):
        hd3  = measure.hd3_dbc(table.scale, vout, TONE_HZ, HD3_PERIODS)
        peak = measure.fundamental_amplitude(table.scale, vout, TONE_HZ,
                                             HD3_PERIODS)
    return [("hd3_dbc",  hd3),
            ("vout_vpp", 2 * peak)]


def _loop(folder, name):
    table = _table(folder, name, "frequency")
    t     = table.complex("t")
    with _about(table.path):
        return (measure.phase_margin_deg(table.scale, t),
                measure.unity_gain_hz(table.scale, t))


def bench_stability(folder, options):
    pm_dm, ugf_dm = _loop(folder, "loop_dm.dat")
    pm_cm, ugf_cm = _loop(folder, "loop_cm.dat")
    pm_pg, ugf_pg = _loop(folder, "loop_pgate.dat")
    return [("pm_boost_dm_deg",  pm_dm),
            ("pm_boost_cm_deg",  pm_cm),
            ("pm_boost_deg",     measure.worst_min([pm_dm, pm_cm])),
            ("pm_cm_deg",        pm_pg),
            ("ugf_boost_dm_mhz", ugf_dm / 1e6),
            ("ugf_boost_cm_mhz", ugf_cm / 1e6),
            ("ugf_cm_mhz",       ugf_pg / 1e6)]


def bench_function(folder, options):
    table = _table(folder, "function.dat", "time")
    start = options.start
    if start is None:
        start = DEFAULT_START
    with _about(table.path):
        gain = measure.tone_gain_db(table.scale, table.real("vout"),
                                    table.real("vin"), TONE_HZ, start)
    return _gain_figures(gain)


def bench_startup(folder, options):
    table    = _table(folder, "startup.dat", "time")
    ramp_end = options.ramp_end
    if ramp_end is None:
        ramp_end = DEFAULT_RAMP_END
    vcm  = table.real("vcm")
    vref = table.real("vref")
    with _about(table.path):
        settle, settled = measure.settle_to_target(table.scale, vcm, vref,
                                                   ramp_end, STARTUP_BAND)
    if not settled:
        print(f"note: startup: the common mode ends "
              f"{(vcm[-1] - vref[-1]) * 1e3:.1f} mV from vref, so settle_us "
              f"is the record after the ramp", file=sys.stderr)
    return [("settle_us",    settle * 1e6),
            ("vcm_error_mv", (vcm[-1] - vref[-1]) * 1e3)]


# ------------------------------------------------------------------------------
# Benches of the I/Q pair
# ------------------------------------------------------------------------------

def _pair_transfer(table):
    vin = table.complex("vin")
    if np.any(vin == 0):
        raise measure.MeasurementError(f"{table.path}: vin is zero")
    return table.complex("vout_i") / vin, table.complex("vout_q") / vin


def bench_irr(folder, options):
    table    = _table(folder, "irr.dat", "frequency")
    h_i, h_q = _pair_transfer(table)
    with _about(table.path):
        at_i      = measure.value_at(table.scale, h_i, TONE_HZ)
        at_q      = measure.value_at(table.scale, h_q, TONE_HZ)
        g, phi    = measure.pair_difference(at_i, at_q)
        rejection = measure.image_rejection_db(g, phi)
    if rejection > IRR_CEILING:
        print(f"note: irr: the channels agree to g = {g!r} and phi = "
              f"{math.degrees(phi):.3g} deg, so irr_db is printed at its "
              f"ceiling of {IRR_CEILING:g} dB", file=sys.stderr)
        rejection = IRR_CEILING
    return [("irr_db",               rejection),
            ("gain_difference_db",   20 * math.log10(g)),
            ("phase_difference_deg", math.degrees(phi))]


def bench_crosstalk(folder, options):
    table    = _table(folder, "crosstalk.dat", "frequency")
    h_i, h_q = _pair_transfer(table)
    with _about(table.path):
        gain     = measure.gain_db(table.scale, h_i, TONE_HZ)
        coupling = measure.coupling_db(table.scale, h_q, h_i, TONE_HZ)
    if coupling < COUPLING_FLOOR:
        print(f"note: crosstalk: the Q output is {coupling:.4g} dB from the "
              f"I output, so crosstalk_db is printed at its floor of "
              f"{COUPLING_FLOOR:g} dB", file=sys.stderr)
        coupling = COUPLING_FLOOR
    return [("crosstalk_db", coupling),
            ("gain_i_db",    gain)]


BENCHES = {"ac":          bench_ac,
           "bandwidth":   bench_bandwidth,
           "noise":       bench_noise,
           "hd3":         bench_hd3,
           "stability":   bench_stability,
           "function":    bench_function,
           "startup":     bench_startup,
           "irr":         bench_irr,
           "crosstalk":   bench_crosstalk}

OPTION_BENCH = {"start":    "function",
                "ramp_end": "startup"}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):

    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(2, f"error: {message}\n")


def _seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(
            f"{text!r} must be a finite time of at least 0")
    return value


def _parser():
    parser = _Parser(prog="python3 -m bodpga",
                     description="Print the figures of one bench as "
                                 "'name = number' lines.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", dest="folder", default=None,
                        help="folder of the data files, default $SIGNOFF_DIR")
    parser.add_argument("--start", type=_seconds, default=None,
                        help="function bench, start of the measured tone "
                             f"in s, default {DEFAULT_START:g}")
    parser.add_argument("--ramp-end", dest="ramp_end", type=_seconds,
                        default=None,
                        help="startup bench, end of the supply ramp in s, "
                             f"default {DEFAULT_RAMP_END:g}")
    return parser


def run(bench, folder, options):
    """Figures of one bench as (name, value) pairs, all finite."""
    for option, owner in OPTION_BENCH.items():
        if getattr(options, option, None) is not None and bench != owner:
            flag = "--" + option.replace("_", "-")
            raise SetupError(f"{flag} applies to the {owner} bench only")
    if folder is None:
        raise SetupError("no data folder, give --dir or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise SetupError(f"data folder {folder} not found")

    figures = BENCHES[bench](folder, options)
    for name, value in figures:
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{name} came out as {value}")
    return figures


def format_figures(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures)


def main(argv=None):
    options = _parser().parse_args(argv)
    folder  = options.folder or os.environ.get("SIGNOFF_DIR") or None
    try:
        figures = run(options.bench, folder, options)
    except ValueError as problem:
        print(f"error: {options.bench}: {problem}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(figures))
    return 0
