# ------------------------------------------------------------------------------
# datasheet_tables.py : datasheet tables from a signoff run
# ------------------------------------------------------------------------------

import csv
import json
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bodpga import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SOURCE  = {"model": "model"}    # by bench, the rest are transistors
WHERE   = re.compile(r"^(\w+)(?:,? (.*))?$")


class TableError(ValueError):
    """The run folder lacks what a table needs."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_rows(configuration):
    """[[spec]] rows of a configuration and the files that it includes."""
    rows = []
    with open(configuration, "rb") as handle:
        settings = tomllib.load(handle)
    if "include" in settings:
        rows += read_rows(settings["include"])
    rows += settings.get("spec", [])
    return rows


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path} not found, run signoff on the "
                         f"configuration first")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable row {record}") from None
            values.setdefault(record["row"], []).append(
                (record["where"], value))
    return values


def read_models(run):
    models = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "model.json")
        if not os.path.isfile(path):
            raise TableError(f"{path} not found")
        with open(path) as handle:
            models[corner] = json.load(handle)
    return models


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, values):
    return min(values, key=lambda item: margin(row, item[1]))


def corner_of(where):
    match = WHERE.match(where)
    if not match:
        raise TableError(f"unreadable place {where!r}")
    return match.group(1), match.group(2) or ""


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return f"at most {row['max']:g} {unit}"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def simple_table(header, lines):
    """An RST simple table."""
    cells  = [header] + lines
    widths = [max(len(line[i]) for line in cells) for i in range(len(header))]
    rule   = "  ".join("=" * width for width in widths)
    text   = [rule,
              "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(),
              rule]
    text  += ["  ".join(c.ljust(w) for c, w in zip(line, widths)).rstrip()
              for line in lines]
    return "\n".join(text + [rule])


def code_table(values, models):
    errors = {}
    for name in ("gain_error", "gain_error_ext"):
        for where, value in values.get(name, []):
            corner, rest = corner_of(where)
            match = re.fullmatch(r"code=(-?\d+)(?:\.0)?", rest)
            if match:
                errors[(corner, int(match.group(1)))] = value

    lines = []
    for code in (7, 6, 5, 4, 3, 2, 1, 0, -1):
        if (("tt", code)) not in errors:
            raise TableError(f"no tt gain error for code {code}")
        spread = [(errors[(corner, code)], corner) for corner in CORNERS
                  if (corner, code) in errors]
        if len(spread) != len(CORNERS):
            raise TableError(f"code {code} lacks a corner")
        error, corner = max(spread, key=lambda item: abs(item[0]))
        nominal = model.nominal_gain_db(code)
        lines.append([str(code), f"{nominal:.1f}", str(model.degen(code)),
                      model.load_word(code),
                      f"{nominal + errors[('tt', code)]:.2f}",
                      f"{models['tt']['gain_db'][str(code)]['model']:.2f}",
                      f"{error:+.3f}", corner])
    return simple_table(["Code", "Nominal (dB)", "degen", "load3..load0",
                         "Gain at tt (dB)", "Model at tt (dB)",
                         "Worst error (dB)", "Corner"], lines)


def characteristics_table(rows, values):
    lines = []
    for row in rows:
        found = values.get(row["name"])
        if not found:
            raise TableError(f"row {row['name']} has no figure in the run")
        where, value = worst(row, found)
        at_tt = [item for item in found if corner_of(item[0])[0] == "tt"]
        typical = f"{worst(row, at_tt)[1]:.4g}" if at_tt else ""
        bench = row["figure"].split(".")[0]
        lines.append([row.get("about", row["name"]), limit_text(row),
                      typical, f"{value:.4g}", where,
                      SOURCE.get(bench, "extracted blocks"),
                      "stretch" if row.get("stretch") else "binding"])
    return simple_table(["Row", "Limit", "At tt", "Worst", "Where",
                         "Source", "Kind"], lines)


def parameter_table(models):
    def column(corner):
        record = models[corner]
        p      = record["parameters"]
        return [f"{p['gm_s']['0'] * 1e3:.4f}", f"{p['gm_s']['1'] * 1e3:.4f}",
                f"{p['f_a_hz']['0'] / 1e6:.0f}",
                f"{p['f_a_hz']['1'] / 1e6:.0f}", f"{p['n']:.4f}"] \
            + [f"{p['rl_eff_ohm'][word] / 1e3:.3f}"
               for word in model.LOAD_WORDS] \
            + [f"{p['c_out_f'][word] * 1e12:.3f}"
               for word in model.LOAD_WORDS]

    names = ["Gm, degen 0 (mS)", "Gm, degen 1 (mS)", "f_A, degen 0 (MHz)",
             "f_A, degen 1 (MHz)", "N"] \
        + [f"RL,eff {word} (kOhm)" for word in model.LOAD_WORDS] \
        + [f"C_out {word} (pF)" for word in model.LOAD_WORDS]
    columns = [column(corner) for corner in CORNERS]
    lines   = [[name] + [values[i] for values in columns]
               for i, name in enumerate(names)]
    return simple_table(["Parameter"] + list(CORNERS), lines)


def agreement_table(models):
    lines = []
    for corner in CORNERS:
        record = models[corner]
        deltas = [record["gain_db"][str(code)]["model"]
                  - record["gain_db"][str(code)]["transistor"]
                  for code in model.CODES]
        worst_delta = max(deltas, key=abs)
        lines.append([corner, f"{worst_delta:+.4f}",
                      f"{record['bandwidth_hz']['model'] / 1e6:.2f}",
                      f"{record['bandwidth_hz']['transistor'] / 1e6:.2f}",
                      f"{record['noise_v']['model'] * 1e9:.2f}",
                      f"{record['noise_v']['transistor'] * 1e9:.2f}"])
    return simple_table(["Corner", "Worst gain delta (dB)",
                         "Bandwidth, model (MHz)",
                         "Bandwidth, transistors (MHz)",
                         "Noise, model (nV/rtHz)",
                         "Noise, transistors (nV/rtHz)"], lines)


def noise_table(models):
    blocks = sorted(models["tt"]["noise_v"]["terms"])
    lines  = [[block] + [f"{models[corner]['noise_v']['terms'][block] * 1e9:.2f}"
                         for corner in CORNERS]
              for block in blocks]
    return simple_table(["Block"] + list(CORNERS), lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(run, configuration):
    try:
        rows   = read_rows(configuration)
        values = read_values(run)
        models = read_models(run)
        tables = [("Gain codes", code_table(values, models)),
                  ("Electrical characteristics",
                   characteristics_table(rows, values)),
                  ("Model parameters", parameter_table(models)),
                  ("Model against transistors", agreement_table(models)),
                  ("Input-referred noise by block, nV/rtHz",
                   noise_table(models))]
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"error: {error}")
    for title, table in tables:
        print(f"{title}\n\n{table}\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_tables.py RUN_FOLDER CONFIGURATION")
    main(sys.argv[1], sys.argv[2])
