# ------------------------------------------------------------------------------
# irr_plot.py : image rejection of the pair over the samples
# ------------------------------------------------------------------------------

import argparse
import csv
import io
import json
import os
import re
import sys

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image
except ImportError:
    sys.exit("error: irr_plot: matplotlib is missing, 'make irr-plot' "
             "installs it")

CONFIG      = "signoff/bodpga_iq.toml"
ROW         = "irr"
LIMIT_DB    = 35.0
STRETCH_DB  = 40.0
CODES       = tuple(range(8))
CORNERS     = ("tt", "ss_cold")
SAMPLES     = 20
FIGURE_SIZE = (8, 4.5)
DPI         = 100
NOTE_SIZE   = 7.5
SPREAD      = 0.3          # code units between a code's two corners

# Netlist column of the run's values, as words
SOURCES = {"configured": "as configured, each from its extracted layout",
           "schematic":  "from their schematics"}

WHERE = re.compile(r"^(\w+) code=(-?[0-9.]+) sample (\d+)$")


class PlotError(RuntimeError):
    """The run or a figure that the plot needs is missing or wrong."""


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_verdict(run_folder):
    path = os.path.join(run_folder, "report.json")
    try:
        with open(path) as handle:
            verdict = json.load(handle).get("verdict")
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise PlotError(f"{path}: not JSON") from None
    if verdict not in ("PASS", "OPEN"):
        raise PlotError(f"{path}: the run's verdict is {verdict}")
    return verdict


def read_samples(run_folder):
    """Image rejection in dB by corner and code, one value a sample."""
    path    = os.path.join(run_folder, "spec", "values.csv")
    samples = {}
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
                corner, code = match.group(1), int(float(match.group(2)))
                samples.setdefault((corner, code), []).append(
                    float(line["value"]))
                sources.add(line["netlist"])
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path}: unread line ({error})") from None

    for corner in CORNERS:
        for code in CODES:
            count = len(samples.get((corner, code), []))
            if count != SAMPLES:
                raise PlotError(f"{path}: {count} samples of {ROW} at "
                                f"{corner} code {code}, {SAMPLES} expected")
    return samples, sources


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(samples, note, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    colours      = {"tt": "tab:blue", "ss_cold": "tab:orange"}
    for offset, corner in zip((-SPREAD / 2, SPREAD / 2), CORNERS):
        xs, ys = [], []
        for code in CODES:
            values = samples[(corner, code)]
            xs    += [code + offset] * len(values)
            ys    += values
        axis.scatter(xs, ys, s=12, color=colours[corner], label=corner)
    axis.axhline(LIMIT_DB, color="tab:red", linewidth=1.2,
                 label=f"limit {LIMIT_DB:g} dB")
    axis.axhline(STRETCH_DB, color="tab:red", linewidth=1.0, linestyle="--",
                 label=f"stretch {STRETCH_DB:g} dB")
    axis.set_xticks(CODES)
    axis.set_xlabel("Gain code")
    axis.set_ylabel("Image rejection at 2 MHz (dB)")
    axis.set_ylim(30, None)
    axis.grid(True, color="0.85")
    axis.legend(loc="upper right", fontsize=8)

    figure.text(0.01, 0.01, note, fontsize=NOTE_SIZE, color="0.3",
                ha="left", va="bottom", linespacing=1.4)
    figure.tight_layout(rect=(0, 0.08, 1, 1))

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
        prog="irr_plot.py",
        description=f"Draw the pair's image rejection from a signoff run of "
                    f"{CONFIG}.")
    parser.add_argument("run_folder", help="the run's folder, "
                                           "build/signoff/bodpga_iq")
    parser.add_argument("picture", help="the PNG file")
    options = parser.parse_args(argv)

    try:
        verdict           = run_verdict(options.run_folder)
        samples, sources  = read_samples(options.run_folder)
    except PlotError as problem:
        print(f"error: irr_plot: {problem}", file=sys.stderr)
        return 1

    netlists = " and ".join(SOURCES.get(source, source)
                            for source in sorted(sources))
    note = (f"make irr-plot: signoff run {CONFIG} ({verdict}), bench irr, "
            f"{SAMPLES} mismatch samples at tt and ss_cold.\n"
            f"AC at 2 MHz, same input on both channels, leaves "
            f"{netlists}.")
    draw(samples, note, options.picture)

    # Worst sample of each code, the datasheet's table
    print(f"{'Code':<6}" + "".join(f"{corner:>10}" for corner in CORNERS))
    for code in CODES:
        worst = [min(samples[(corner, code)]) for corner in CORNERS]
        print(f"{code:<6}" + "".join(f"{value:10.2f}" for value in worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
