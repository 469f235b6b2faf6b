# ------------------------------------------------------------------------------
# blocks.py : model parameters from the block benches
# ------------------------------------------------------------------------------

import math
import os
import re

from bodpga import measure
from bodpga.waveform import read_table

LOW_HZ        = 100e3        # first point of every block sweep
TONE_HZ       = 2e6
SUM_TOLERANCE = 1e-3         # devices against the total, relative

# Leaf instances under the core and its channel, and their cells
INSTANCES = {"xinput":  "bodpga_input",
             "xoutput": "bodpga_output",
             "xmatrix": "bodpga_matrix",
             "xcmfb":   "bodpga_cmfb",
             "xbias":   "bodpga_bias",
             "xdac":    "bodpga_dac",
             "xcmp":    "bodpga_cmp"}
FIXTURE   = "fixture"


class BlockError(ValueError):
    """A block bench left no usable figure."""


# ------------------------------------------------------------------------------
# Transfer benches
# ------------------------------------------------------------------------------

def _sweep(folder, name, column):
    table = read_table(os.path.join(folder, name))
    table.require_scale("frequency")
    return table.path, table.scale, table.complex(column)


def input_stage(folder):
    """Gm at low frequency (S) and its -3 dB frequency, the node A pole."""
    path, frequency, gm = _sweep(folder, "input.dat", "gm")
    try:
        low  = abs(measure.value_at(frequency, gm, LOW_HZ))
        pole = measure.bandwidth_3db(frequency, gm)
    except measure.MeasurementError as problem:
        raise BlockError(f"{path}: {problem}") from None
    return low, pole


def second_stage(folder):
    """Copy ratio N at low frequency."""
    path, frequency, copy = _sweep(folder, "output.dat", "copy")
    try:
        return abs(measure.value_at(frequency, copy, LOW_HZ))
    except measure.MeasurementError as problem:
        raise BlockError(f"{path}: {problem}") from None


def output_node(folder):
    """RL,eff at low frequency (ohm) and C_out at 2 MHz (F)."""
    path, frequency, z = _sweep(folder, "matrix.dat", "z")
    try:
        resistance  = abs(measure.value_at(frequency, z, LOW_HZ))
        capacitance = measure.shunt_capacitance(frequency, z, TONE_HZ)
    except measure.MeasurementError as problem:
        raise BlockError(f"{path}: {problem}") from None
    return resistance, capacitance


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def read_printout(path):
    """'name = value' lines of an ngspice print, as a dictionary."""
    if not os.path.isfile(path):
        raise BlockError(f"{path} not found")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, sign, text = line.partition("=")
            try:
                value = float(text)
            except ValueError:
                value = None
            if not sign or value is None or not name.strip():
                raise BlockError(f"{path}:{number}: not 'name = value': "
                                 f"{line.strip()!r}")
            values[name.strip()] = value
    return values


def _device_totals(values):
    """Contributions of whole devices, without their parts.

    A part is named as its device followed by '.' or '_' and a suffix
    (m.x1.m0.id, r.x1.rbody_thermal).
    """
    names = {name for name in values
             if name.startswith("onoise")
             and name not in ("onoise_spectrum", "onoise_total")}

    def is_part(name):
        return any(name[:i] in names
                   for i, c in enumerate(name) if c in "._")

    return {name: values[name] for name in names if not is_part(name)}


def _block_of(device):
    match = re.search(r"\bxdut\.(?:xchannel\.)?(x\w+)", device)
    if match:
        if match.group(1) not in INSTANCES:
            raise BlockError(f"{device}: unknown core instance")
        return INSTANCES[match.group(1)]
    if re.search(r"\bxfix\.", device):
        return FIXTURE
    raise BlockError(f"{device}: neither in the core nor in the fixture")


def block_noise(folder):
    """Output noise of each block at 2 MHz (V/rtHz) and the total."""
    path   = os.path.join(folder, "noise_devices.txt")
    values = read_printout(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise BlockError(f"{path}: {name} missing")
    if not math.isclose(values["frequency"], TONE_HZ, rel_tol=1e-6):
        raise BlockError(f"{path}: noise taken at {values['frequency']:g} Hz, "
                         f"not {TONE_HZ:g} Hz")

    devices = _device_totals(values)
    if not devices:
        raise BlockError(f"{path}: no device contributions")
    squares = {}
    for device, density in devices.items():
        if not math.isfinite(density) or density < 0:
            raise BlockError(f"{path}: {device} = {density}")
        block = _block_of(device)
        squares[block] = squares.get(block, 0.0) + density ** 2

    total = values["onoise_spectrum"]
    found = math.sqrt(sum(squares.values()))
    if not math.isclose(found, total, rel_tol=SUM_TOLERANCE):
        raise BlockError(f"{path}: devices add up to {found:.4g} V/rtHz, "
                         f"the total is {total:.4g} V/rtHz")
    return {block: math.sqrt(square) for block, square in squares.items()}, total
