# ------------------------------------------------------------------------------
# curves.py : typical curves of the datasheet
# ------------------------------------------------------------------------------

import argparse
import io
import json
import math
import os
import re
import sys

# The bodpga package lives in the project's root, one level up
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image
except ImportError:
    sys.exit("error: curves: matplotlib is missing, 'make curves' installs it")

from bodpga import measure, post
from bodpga.waveform import read_table

CONFIG        = "sweeps/curves.toml"
CODES         = tuple(range(8))
TONE_HZ       = 2e6
BANDWIDTH_MHZ = 8.0
HD3_LIMIT_DBC = -40.0
HD3_LIMIT_VPP = 0.6
HD3_CODES     = (0, 7)
HD3_LEAST     = 6          # amplitudes per code
NOISE_LIMIT   = 40.0       # nV/rtHz
TOP_CODE      = 7          # 20 dB, where bandwidth and noise are set
DELTA_LIMIT   = 0.3        # dB
ERROR_LIMIT   = 1.0        # dB
CURVE_CORNERS = ("tt", "ss_hot")
MODEL_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TEMPERATURES  = (-40.0, 27.0, 85.0)
SUPPLIES      = (1.62, 1.8, 1.98)

FIGURE_SIZE = (8, 5)
DPI         = 100
NOTE_SIZE   = 7.5

RUN_KEYS = re.compile(r"_(code|vpp|temp|vdd)_(-?[0-9.]+)")
CELL     = re.compile(r"^\* bodpga_(\w+?)(, extracted by \w+)?$")


class CurveError(RuntimeError):
    """A run, a data file or a figure the curves need is missing or wrong."""


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def bench_runs(run_folder, bench):
    """Each run folder of a bench by its corner and swept values."""
    folder = os.path.join(run_folder, "spec", bench)
    if not os.path.isdir(folder):
        raise CurveError(f"{folder} not found, run 'signoff run {CONFIG}'")

    runs = {}
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if not os.path.isdir(path):
            continue
        values = {key: float(value) for key, value in RUN_KEYS.findall(name)}
        corner = RUN_KEYS.sub("", name)
        runs[(corner, tuple(sorted(values.items())))] = path
    if not runs:
        raise CurveError(f"{folder} holds no run")
    return runs


def find_run(runs, bench, corner, **values):
    key = (corner, tuple(sorted((k, float(v)) for k, v in values.items())))
    if key not in runs:
        where = " ".join([corner] + [f"{k}={v}" for k, v in values.items()])
        raise CurveError(f"bench {bench} has no run at {where}")
    return runs[key]


def netlist_origin(folder):
    """Where each cell of a run comes from, as a short phrase."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None

    extracted, schematic = [], []
    for line in lines:
        match = CELL.match(line)
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise CurveError(f"{path}: no cell header found")

    parts = []
    if extracted:
        parts.append(f"{phrase(extracted)} from the extracted layout")
    if schematic:
        parts.append(f"{phrase(schematic)} from the schematic")
    return ", ".join(parts)


def phrase(names):
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def common_origin(folders):
    origins = {netlist_origin(folder) for folder in folders}
    if len(origins) != 1:
        raise CurveError(f"runs of one figure mix netlists: "
                         f"{' | '.join(sorted(origins))}")
    return origins.pop()


def run_verdict(run_folder):
    path = os.path.join(run_folder, "report.json")
    try:
        with open(path) as handle:
            verdict = json.load(handle).get("verdict")
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise CurveError(f"{path}: not JSON") from None
    if verdict != "PASS":
        raise CurveError(f"{path}: the run's verdict is {verdict}, "
                         f"the curves are drawn from a passing run only")
    return verdict


def header_conditions(folder):
    """Process, temperature and supply that a model run was simulated at."""
    path = os.path.join(folder, "header.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None

    process = re.search(r"parameters_fet_(\w+)\.spice", text)
    temp    = re.search(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE)
    vdd     = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not (process and temp and vdd):
        raise CurveError(f"{path}: process, .temp or vdd not found")
    return process.group(1), float(temp.group(1)), float(vdd.group(1))


def model_record(folder):
    path = os.path.join(folder, "model.json")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise CurveError(f"{path}: not JSON") from None

    gains = {}
    for code in CODES:
        try:
            entry = record["gain_db"][str(code)]
            gains[code] = {key: float(entry[key])
                           for key in ("model", "transistor", "nominal")}
        except (KeyError, TypeError, ValueError):
            raise CurveError(f"{path}: gain of code {code} missing or "
                             f"unreadable") from None
        for key, value in gains[code].items():
            if not math.isfinite(value):
                raise CurveError(f"{path}: {key} gain of code {code} is "
                                 f"{value}")
    return gains


def transfer(folder, name):
    table = read_table(os.path.join(folder, name))
    table.require_scale("frequency")
    vin = table.complex("vin")
    if np.any(vin == 0):
        raise CurveError(f"{table.path}: vin is zero")
    return table.scale, table.complex("vout") / vin


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def new_figure(panels=1):
    figure, axes = plt.subplots(1, panels, figsize=FIGURE_SIZE, dpi=DPI,
                                sharey=True, squeeze=False)
    return figure, list(axes[0])


def finish(figure, note, path, right=1.0):
    figure.text(0.01, 0.01, note, fontsize=NOTE_SIZE, color="0.3",
                ha="left", va="bottom", linespacing=1.4)
    figure.tight_layout(rect=(0, 0.07, right, 1))

    # Quantize to a palette, which keeps each file well under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    image.save(path, optimize=True)
    print(f"wrote {path}")


def code_colours():
    colours = plt.get_cmap("viridis")
    return {code: colours(index / (len(CODES) - 1))
            for index, code in enumerate(CODES)}


def run_note(verdict, bench, where, source):
    return (f"make curves: signoff run {CONFIG} ({verdict}), bench {bench}, "
            f"{where}.\n{source}")


def transistors(origin):
    return f"Transistors, {origin}."


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def gain_response(run_folder, verdict, path):
    runs    = bench_runs(run_folder, "sweep")
    figure, (axes,) = new_figure()
    colours = code_colours()
    styles  = {"tt": "-", "ss_hot": "--"}

    folders, bandwidths = [], {}
    for corner in CURVE_CORNERS:
        for code in CODES:
            folder = find_run(runs, "sweep", corner, code=code)
            folders.append(folder)
            frequency, h = transfer(folder, "ac.dat")
            if frequency[0] > 1.01e5 or frequency[-1] < 0.99e9:
                raise CurveError(f"{folder}/ac.dat spans {frequency[0]:g} "
                                 f"to {frequency[-1]:g} Hz, not 100 kHz to "
                                 f"1 GHz")
            label = f"code {code}, {post.nominal_gain_db(code):g} dB" \
                if corner == "tt" else None
            axes.semilogx(frequency, 20 * np.log10(np.abs(h)),
                          styles[corner], color=colours[code], lw=1.2,
                          label=label)
            if code == TOP_CODE:
                bandwidths[corner] = measure.bandwidth_3db(frequency, h) / 1e6

    for corner in CURVE_CORNERS:
        axes.plot([], [], styles[corner], color="0.3", label=corner)
    axes.axvline(TONE_HZ, color="0.5", lw=0.8, ls=":")
    axes.set_xlim(1e5, 1e9)
    axes.set_ylim(-30, 25)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title("Gain response of every code, 2 pF per output")
    axes.grid(True, which="both", lw=0.3, alpha=0.6)
    axes.legend(fontsize=7.5, ncol=2, loc="lower left")

    text = ", ".join(f"{bandwidths[c]:.1f} MHz at {c}" for c in CURVE_CORNERS)
    axes.text(0.99, 0.97, f"-3 dB bandwidth of code 7: {text}\n"
                          f"(limit at least {BANDWIDTH_MHZ:g} MHz)",
              transform=axes.transAxes, ha="right", va="top", fontsize=8)

    note = run_note(verdict, "sweep", "tt and ss_hot, 2 pF per output",
                    transistors(common_origin(folders)))
    finish(figure, note, path)
    return bandwidths


def hd3_amplitude(run_folder, verdict, path):
    runs    = bench_runs(run_folder, "swing")
    figure, (axes,) = new_figure()
    colours = code_colours()
    options = argparse.Namespace()

    folders, at_limit = [], {}
    for code in HD3_CODES:
        swings = sorted(dict(values)["vpp"] for corner, values in runs
                        if corner == "tt" and dict(values).get("code") == code
                        and "vpp" in dict(values))
        if len(swings) < HD3_LEAST or HD3_LIMIT_VPP not in swings:
            raise CurveError(f"bench swing holds {len(swings)} swings at "
                             f"code {code}, {HD3_LEAST} and 0.6 Vpp needed")

        points = []
        for vpp in swings:
            folder = find_run(runs, "swing", "tt", code=code, vpp=vpp)
            folders.append(folder)
            figures = dict(post.run("hd3", folder, options))
            points.append((figures["vout_vpp"], figures["hd3_dbc"]))
            if vpp == HD3_LIMIT_VPP:
                at_limit[code] = figures["hd3_dbc"]
        swing, hd3 = zip(*points)
        axes.plot(swing, hd3, "o-", color=colours[code], lw=1.2, ms=4,
                  label=f"code {code}, {post.nominal_gain_db(code):g} dB")

    axes.axhline(HD3_LIMIT_DBC, color="tab:red", lw=0.8, ls=":")
    axes.axvline(HD3_LIMIT_VPP, color="tab:red", lw=0.8, ls=":")
    axes.plot([HD3_LIMIT_VPP], [HD3_LIMIT_DBC], "v", color="tab:red", ms=9,
              label=f"limit {HD3_LIMIT_DBC:g} dBc at {HD3_LIMIT_VPP:g} Vpp")
    axes.set_xlabel("Differential output amplitude (Vpp)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("Third harmonic against output swing, 2 MHz tone, tt")
    axes.grid(True, lw=0.3, alpha=0.6)
    axes.legend(fontsize=8, loc="lower right")

    note = run_note(verdict, "swing", "tt, transient runs too long for CI",
                    transistors(common_origin(folders)))
    finish(figure, note, path)
    return at_limit


def noise_spectrum(run_folder, verdict, path):
    runs    = bench_runs(run_folder, "noise")
    figure, (axes,) = new_figure()
    colours = {"tt": "tab:blue", "ss_hot": "tab:orange"}

    folders, at_tone = [], {}
    for corner in CURVE_CORNERS:
        folder = find_run(runs, "noise", corner)
        folders.append(folder)
        noise        = read_table(os.path.join(folder, "noise.dat"))
        onoise       = noise.real("onoise")
        frequency, h = transfer(folder, "gain.dat")
        if len(frequency) != len(noise.scale) \
                or not np.allclose(frequency, noise.scale, rtol=1e-6, atol=0):
            raise CurveError(f"{folder}: noise.dat and gain.dat have "
                             f"different frequency points")

        density = onoise / np.abs(h) * 1e9
        at_tone[corner] = measure.input_noise_nv(frequency, onoise, h,
                                                 TONE_HZ)
        axes.semilogx(frequency, density, color=colours[corner], lw=1.3,
                    label=f"{corner}, {at_tone[corner]:.1f} nV/rtHz at 2 MHz")

    axes.plot([TONE_HZ], [NOISE_LIMIT], "v", color="tab:red", ms=9,
              label=f"limit {NOISE_LIMIT:g} nV/rtHz at 2 MHz")
    axes.axvline(TONE_HZ, color="tab:red", lw=0.8, ls=":")
    axes.axhline(NOISE_LIMIT, color="tab:red", lw=0.8, ls=":")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylim(0, None)
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise, code 7 (20 dB), source excluded")
    axes.grid(True, which="both", lw=0.3, alpha=0.6)
    axes.legend(fontsize=8, loc="upper right")

    note = run_note(verdict, "noise", "tt and ss_hot, onoise over |gain|",
                    transistors(common_origin(folders)))
    finish(figure, note, path)
    return at_tone


def model_agreement(run_folder, verdict, path):
    runs    = bench_runs(run_folder, "model")
    figure, (axes,) = new_figure()
    colours = plt.get_cmap("tab10")

    folders, worst = [], (0.0, None, None)
    for index, corner in enumerate(MODEL_CORNERS):
        folder = find_run(runs, "model", corner)
        folders.append(folder)
        gains  = model_record(folder)
        deltas = [gains[code]["model"] - gains[code]["transistor"]
                  for code in CODES]
        axes.plot(CODES, deltas, "o-", color=colours(index), lw=1.2, ms=4,
                  label=corner)
        for code, delta in zip(CODES, deltas):
            if abs(delta) >= abs(worst[0]):
                worst = (delta, corner, code)

    for level in (-DELTA_LIMIT, DELTA_LIMIT):
        axes.axhline(level, color="tab:red", lw=1.0, ls="--")
    axes.text(-0.3, DELTA_LIMIT, f"limit +{DELTA_LIMIT:g} dB",
              color="tab:red", ha="left", va="bottom", fontsize=8)
    axes.text(-0.3, -DELTA_LIMIT, f"limit -{DELTA_LIMIT:g} dB",
              color="tab:red", ha="left", va="top", fontsize=8)
    axes.text(7.3, 0.5 * DELTA_LIMIT,
              f"worst {worst[0]:+.3f} dB at {worst[1]}, code {worst[2]}",
              ha="right", va="center", fontsize=8)
    axes.set_xlim(-0.4, 7.4)
    axes.set_ylim(-1.3 * DELTA_LIMIT, 1.3 * DELTA_LIMIT)
    axes.set_xticks(CODES)
    axes.set_xlabel("Gain code")
    axes.set_ylabel("Model minus transistor gain (dB)")
    axes.set_title("Gain model against transistors at 2 MHz, five corners")
    axes.grid(True, lw=0.3, alpha=0.6)
    axes.legend(fontsize=8, ncol=5, loc="lower center")

    note = run_note(verdict, "model", "five corners",
                    f"Model from block parameters against the core in "
                    f"transistors, {common_origin(folders)}.")
    finish(figure, note, path)
    return worst


def gain_supply_temperature(run_folder, verdict, path):
    runs    = bench_runs(run_folder, "model")
    figure, panels = new_figure(len(SUPPLIES))
    colours = code_colours()

    folders, errors = [], []
    for axes, vdd in zip(panels, SUPPLIES):
        error = {code: [] for code in CODES}
        for temp in TEMPERATURES:
            folder = find_run(runs, "model", "tt", temp=temp, vdd=vdd)
            process, run_temp, run_vdd = header_conditions(folder)
            if (process, run_temp, run_vdd) != ("tt", temp, vdd):
                raise CurveError(f"{folder}: simulated at {process}, "
                                 f"{run_temp:g} C, {run_vdd:g} V, not as "
                                 f"its name says")
            folders.append(folder)
            gains = model_record(folder)
            for code in CODES:
                error[code].append(gains[code]["model"]
                                   - gains[code]["nominal"])
        for code in CODES:
            axes.plot(TEMPERATURES, error[code], "o-", color=colours[code],
                      lw=1.2, ms=3, label=f"code {code}")
            errors += error[code]
        axes.axhline(0, color="0.5", lw=0.6)
        axes.set_xticks(TEMPERATURES)
        axes.set_xlabel("Temperature (C)")
        axes.set_title(f"{vdd:g} V", fontsize=10)
        axes.grid(True, lw=0.3, alpha=0.6)

    panels[0].set_ylabel("Model gain error at 2 MHz (dB)")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=8, loc="center right")
    figure.suptitle(f"Gain error of every code over supply and temperature, "
                    f"tt process (limit within \u00b1{ERROR_LIMIT:g} dB)",
                    fontsize=10)

    note = run_note(verdict, "model", "tt process at 9 supply and "
                    "temperature points, a record too long for CI",
                    f"Model from block parameters, blocks in transistors, "
                    f"{common_origin(folders)}.")
    finish(figure, note, path, right=0.88)
    return min(errors), max(errors)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="curves.py",
        description="Draw the datasheet's typical curves from a signoff run "
                    f"of {CONFIG}.")
    parser.add_argument("run_folder", help="the run's folder, "
                                           "build/signoff/curves")
    parser.add_argument("out_folder", help="folder of the PNG files")
    options = parser.parse_args(argv)

    try:
        verdict = run_verdict(options.run_folder)
        os.makedirs(options.out_folder, exist_ok=True)

        def out(name):
            return os.path.join(options.out_folder, name)

        bandwidth = gain_response(options.run_folder, verdict,
                                  out("gain_response.png"))
        hd3       = hd3_amplitude(options.run_folder, verdict,
                                  out("hd3_amplitude.png"))
        noise     = noise_spectrum(options.run_folder, verdict,
                                   out("noise_spectrum.png"))
        worst     = model_agreement(options.run_folder, verdict,
                                    out("model_agreement.png"))
        low, high = gain_supply_temperature(options.run_folder, verdict,
                                            out("gain_supply_temperature.png"))
    except (CurveError, ValueError, OSError) as problem:
        print(f"error: curves: {problem}", file=sys.stderr)
        return 1

    for corner in CURVE_CORNERS:
        print(f"code 7 bandwidth at {corner:<6} {bandwidth[corner]:6.2f} MHz")
    for code in HD3_CODES:
        print(f"HD3 at 0.6 Vpp, code {code}    {hd3[code]:6.1f} dBc")
    for corner in CURVE_CORNERS:
        print(f"noise at 2 MHz, {corner:<6} {noise[corner]:6.2f} nV/rtHz")
    print(f"worst model delta      {worst[0]:+.3f} dB at {worst[1]} "
          f"code {worst[2]}")
    print(f"model gain error       {low:+.3f} to {high:+.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
