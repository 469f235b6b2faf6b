# ------------------------------------------------------------------------------
# offset_plot.py : residual output offset of the pair over the samples
# ------------------------------------------------------------------------------

import argparse
import csv
import io
import json
import os
import re
import sys

CONFIG      = "sweeps/trim.toml"
ROW         = "dcoc"
UNIT        = "mV"
LIMIT_MV    = 10.0
CODES       = tuple(range(9))          # 8 is the 0 dB extension
CHANNELS    = ("i", "q")
CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_cold")
SAMPLES     = 20
PER_RUN     = len(CODES) * len(CHANNELS)
FIGURE_SIZE = (8, 4.8)
DPI         = 100
NOTE_SIZE   = 7.5
SPREAD      = 0.7          # code units taken by a code's eight columns

# The run's inputs name the layouts that it extracted
LAYOUT = re.compile(r"^build/gds/(\w+)\.gds$")

COLOURS = {"tt":      "tab:blue",
           "ss_cold": "tab:cyan",
           "ss_hot":  "tab:orange",
           "ff_cold": "tab:green"}
MARKERS = {"i": "o", "q": "^"}

# "tt sample 3", or "tt code=7.0 sample 3" should the row gain conditions
WHERE = re.compile(r"^(\w+)((?: \w+=\S+)*) sample (\d+)$")


class PlotError(RuntimeError):
    """The run or a figure that the plot needs is missing or wrong."""


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def read_report(run_folder):
    """The run's verdict and the cells that it took from their layouts."""
    path = os.path.join(run_folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise PlotError(f"{path}: not JSON") from None
    if not isinstance(report, dict):
        raise PlotError(f"{path}: not a signoff report")
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN"):
        raise PlotError(f"{path}: the run's verdict is {verdict}")
    layouts = sorted(match.group(1) for match in map(LAYOUT.match,
                                                     report.get("inputs", {}))
                     if match)
    return verdict, layouts


def netlist_words(sources, layouts):
    """Where the leaves came from, from the netlist column of the values."""
    if sources not in ({"configured"}, {"schematic"}):
        raise PlotError(f"netlist column holds {', '.join(sorted(sources))}, "
                        f"one of configured or schematic expected")
    if sources == {"schematic"} or not layouts:
        return "Leaves from their schematics"
    return (f"Leaves from their extracted layouts: {', '.join(layouts)}.\n"
            f"Any other leaf from its schematic")


def _runs(path):
    """The row's values of each run in the order printed, and the sources."""
    runs    = {}
    sources = set()
    try:
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                if line["row"] != ROW:
                    continue
                match = WHERE.match(line["where"])
                if not match:
                    raise PlotError(f"{path}: unread place "
                                    f"{line['where']!r} of row {ROW}")
                if line["unit"] != UNIT:
                    raise PlotError(f"{path}: row {ROW} in "
                                    f"{line['unit']!r}, {UNIT} expected")
                key = (match.group(1), match.group(2), int(match.group(3)))
                runs.setdefault(key, []).append(float(line["value"]))
                sources.add(line["netlist"])
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except (KeyError, ValueError, TypeError) as error:
        raise PlotError(f"{path}: unread line ({error})") from None
    return runs, sources


def read_samples(run_folder):
    """Residual in mV by corner, code and channel, one value a sample."""
    path          = os.path.join(run_folder, "spec", "values.csv")
    runs, sources = _runs(path)

    samples = {}
    for (corner, conditions, sample), values in sorted(runs.items()):
        where = f"{corner}{conditions} sample {sample}"
        if corner not in CORNERS:
            raise PlotError(f"{path}: {ROW} at {where}, a corner that the "
                            f"plot does not draw")
        # signoff keeps a value printed twice in one run once, so a run
        # with two equal residuals is short and its codes can't be placed
        if len(values) != PER_RUN:
            raise PlotError(f"{path}: {len(values)} values of {ROW} at "
                            f"{where}, {PER_RUN} expected (codes 0 to 8, "
                            f"I then Q)")
        for index, value in enumerate(values):
            code, side = divmod(index, len(CHANNELS))
            samples.setdefault((corner, code, CHANNELS[side]), []).append(
                value)

    for corner in CORNERS:
        count = len(samples.get((corner, CODES[0], CHANNELS[0]), []))
        if count != SAMPLES:
            raise PlotError(f"{path}: {count} samples of {ROW} at {corner}, "
                            f"{SAMPLES} expected")
    return samples, sources


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def _pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from PIL import Image
    except ImportError:
        raise PlotError("matplotlib is missing, 'python3 -m pip install "
                        "matplotlib' installs it") from None
    return plt, Image


def _gain_label(code):
    gain = 0.0 if code == 8 else 2.5 * (code + 1)
    return f"{code}\n{gain:g} dB"


def draw(samples, note, path):
    plt, Image = _pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)

    columns = [(corner, channel) for corner in CORNERS for channel in CHANNELS]
    width   = SPREAD / len(columns)
    for place, (corner, channel) in enumerate(columns):
        offset = (place - (len(columns) - 1) / 2) * width
        xs, ys = [], []
        for code in CODES:
            values = samples[(corner, code, channel)]
            xs    += [code + offset] * len(values)
            ys    += values
        axis.scatter(xs, ys, s=9, color=COLOURS[corner],
                     marker=MARKERS[channel], linewidths=0,
                     label=f"{corner} {channel.upper()}")

    label = f"limit \u00b1{LIMIT_MV:g} mV"
    for limit in (-LIMIT_MV, LIMIT_MV):
        axis.axhline(limit, color="tab:red", linewidth=1.2,
                     label=label if limit > 0 else None)
    axis.axhline(0.0, color="0.6", linewidth=0.8)

    worst = max(abs(value) for values in samples.values() for value in values)
    span  = max(1.3 * LIMIT_MV, 1.1 * worst)
    axis.set_ylim(-span, span)
    axis.set_xticks(CODES)
    axis.set_xticklabels([_gain_label(code) for code in CODES], fontsize=8)
    axis.set_xlabel("Gain code and nominal gain")
    axis.set_ylabel("Residual output offset (mV)")
    axis.grid(True, color="0.85")
    axis.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7.5)

    figure.text(0.01, 0.01, note, fontsize=NOTE_SIZE, color="0.3",
                ha="left", va="bottom", linespacing=1.4)
    figure.tight_layout(rect=(0, 0.13, 1, 1))

    # Quantize to a palette, which keeps the file well under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    image.save(path, optimize=True)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="offset_plot.py",
        description=f"Draw the pair's residual output offset from a signoff "
                    f"run of {CONFIG}.")
    parser.add_argument("run_folder", nargs="?",
                        default="build/signoff/trim",
                        help="the run's folder, default %(default)s")
    parser.add_argument("picture", nargs="?",
                        default="doc/residual_samples.png",
                        help="the PNG file, default %(default)s")
    options = parser.parse_args(argv)

    try:
        verdict, layouts = read_report(options.run_folder)
        samples, sources = read_samples(options.run_folder)
        note = (f"scripts/offset_plot.py: signoff run {CONFIG} ({verdict}), "
                f"bench dcoc, {SAMPLES} mismatch samples at "
                f"{', '.join(CORNERS[:-1])} and {CORNERS[-1]}.\n"
                f"Trim search on operating points, every code of I and Q "
                f"(code 8 the 0 dB extension).\n"
                f"{netlist_words(sources, layouts)}.")
        draw(samples, note, options.picture)
    except PlotError as problem:
        print(f"error: offset_plot: {problem}", file=sys.stderr)
        return 1

    # Worst sample of each code, either channel
    print(f"{'Code':<6}" + "".join(f"{corner:>10}" for corner in CORNERS))
    for code in CODES:
        worst = [max((value for channel in CHANNELS
                      for value in samples[(corner, code, channel)]), key=abs)
                 for corner in CORNERS]
        print(f"{code:<6}" + "".join(f"{value:10.2f}" for value in worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
