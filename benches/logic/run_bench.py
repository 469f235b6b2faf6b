# ------------------------------------------------------------------------------
# run_bench.py : Icarus run of a controller bench, with its figures
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL     = "rtl/bodpga_dcoc.sv"
FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FINISH  = re.compile(r"\$finish called at")

# Bench file and the figures that it must print
BENCHES = {
    "logic": ("benches/logic/dcoc_bench.sv", ["failures", "calibration_clocks",
                                          "recalibration_clocks"]),
    "reset": ("benches/logic/dcoc_reset.sv", ["unknown_outputs"]),
}


class BenchError(RuntimeError):
    """A tool failed or the bench printed no usable figures."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_tool(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def parse(text, required):
    """Figures by name; every other line is passed on as it is."""
    figures = {}
    for line in text.splitlines():
        if FINISH.search(line):
            continue
        match = FIGURE.match(line)
        if match is None:
            if "=" in line:
                raise BenchError(f"line not read as a figure: {line!r}")
            print(line)
            continue
        name, text_value = match.groups()
        try:
            value = int(text_value)
        except ValueError:
            try:
                value = float(text_value)
            except ValueError:
                raise BenchError(f"figure {name} is not a number: {text_value!r}") from None
        if name in figures:
            raise BenchError(f"figure {name} printed twice")
        figures[name] = value

    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"bench printed no {', '.join(missing)}")
    return figures


def run_bench(name, folder):
    source, required = BENCHES[name]
    os.makedirs(folder, exist_ok=True)
    compiled = os.path.join(folder, f"{name}.vvp")

    run_tool(["iverilog", "-g2012", "-o", compiled, RTL, source])
    output = run_tool(["vvp", "-N", compiled])
    return parse(output, required)


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a controller bench in Icarus.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="build folder (default: $SIGNOFF_DIR or build/logic)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR") \
        or os.path.join(ROOT, "build", "logic")
    try:
        figures = run_bench(arguments.bench, os.path.abspath(folder))
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
