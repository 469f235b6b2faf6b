# ------------------------------------------------------------------------------
# make_cases.py : generates the test data files in this folder
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

TONE_HZ = 2e6

AC_CODE       = 3
AC_GAIN_DB    = 10.3
AC_POLE_HZ    = 50e6
AC_VIN        = 0.5 * np.exp(1j * np.radians(30))

BW_GAIN       = 10.0
BW_POLE_HZ    = 10e6

NOISE_GAIN    = 10.0
NOISE_POLE_HZ = 5e6
NOISE_FLOOR   = 20e-9        # V/rtHz at the input
NOISE_CORNER  = 1e6          # Hz, flicker corner

HD3_AMPLITUDE = 0.3          # V peak over the last 8 periods
HD3_EARLY     = 0.5          # V peak over the first period
HD3_DBC       = -46.0
HD3_OFFSET    = 0.01
HD3_POINTS    = 24           # per period

# Loops as (dc gain, first pole, second pole), the pole in Hz
LOOP_DM       = (1000.0, 1e5, 1.5e8)
LOOP_CM       = (300.0, 2e5, 5e7)
LOOP_PGATE    = (100.0, 1e6, 2e8)

FUNCTION_CODE    = 7
FUNCTION_GAIN_DB = 19.8
FUNCTION_START   = 10e-6
FUNCTION_PERIODS = 5
FUNCTION_POINTS  = 16        # per period

# Block benches: input stage, copy ratio and output node
BLOCK_GM      = 0.5e-3       # S
BLOCK_POLE_HZ = 150e6        # node A
BLOCK_COPY    = 3.97
BLOCK_RL      = 4800.0       # ohm
BLOCK_C_OUT   = 2.3e-12      # F

# Device noise at the output, V/rtHz, with the blocks they add up to
NOISE_DEVICES = [
    ("onoise.m.xdut.xchannel.xinput.xm1p_0.msky130_fd_pr__nfet_01v8_lvt",    3e-9),
    ("onoise.m.xdut.xchannel.xinput.xm1p_0.msky130_fd_pr__nfet_01v8_lvt.id", 2.9e-9),
    ("onoise.m.xdut.xchannel.xoutput.xm6p_0.msky130_fd_pr__nfet_01v8",       2.4e-9),
    ("onoise_r.xdut.xchannel.xoutput.xrlp_0_0.rbody",                         3.2e-9),
    ("onoise_r.xdut.xchannel.xoutput.xrlp_0_0.rbody_thermal",                 3.2e-9),
    ("onoise_r.xdut.xchannel.xmatrix.xr0p_0.rbody",                           1e-10),
    ("onoise.m.xdut.xbias.xmn0_0.msky130_fd_pr__nfet_01v8",                   5e-11),
    ("onoise_r.xfix.rbias",                                                   2e-12)]
NOISE_BLOCKS  = {"bodpga_input":  3e-9,
                 "bodpga_output": 4e-9,
                 "bodpga_matrix": 1e-10,
                 "bodpga_bias":   5e-11,
                 "fixture":       2e-12}

# Startup as (time, vcm), settling at 0.9 V with a late dip below the band
STARTUP = [(0.0,      0.0),
           (0.5e-6,   0.2),
           (1e-6,     0.5),
           (2e-6,     0.8),
           (3e-6,     0.95),
           (4e-6,     0.9),
           (5e-6,     0.91),
           (6e-6,     0.875),
           (7e-6,     0.9),
           (8e-6,     0.905),
           (10e-6,    0.9),
           (15e-6,    0.9),
           (19e-6,    0.9),
           (19.5e-6,  0.9),
           (20e-6,    0.9)]
STARTUP_SETTLE_US = 5.2      # from the ramp end at 1 us, lower edge 0.88 V

# I/Q pair: Q against I as a gain ratio and a phase in degrees
PAIR_GAIN_DB      = 20.0
PAIR_POLE_HZ      = 12e6
PAIR_VIN          = 0.5 * np.exp(1j * np.radians(30))
IRR_GAIN_RATIO    = 1.01       # about 46 dB of image rejection
IRR_PHASE_DEG     = -1.0       # about 41 dB of image rejection
CROSSTALK_DB      = -80.0
CROSSTALK_PHASE   = 1.0        # rad

FUNCTION_IQ_CODE    = 0
FUNCTION_IQ_GAIN_DB = (2.3, 2.9)     # I and Q
FUNCTION_IQ_TONE    = 0.1            # V peak at each input


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

def sweep(start, stop, per_decade):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def two_pole(frequency, loop):
    gain, first, second = loop
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def ac_gain(frequency):
    return 10 ** (AC_GAIN_DB / 20) / (1 + 1j * frequency / AC_POLE_HZ)


def bw_gain(frequency):
    return BW_GAIN / (1 + 1j * frequency / BW_POLE_HZ)


def noise_gain(frequency):
    return NOISE_GAIN / (1 + 1j * frequency / NOISE_POLE_HZ)


def output_noise(frequency):
    density = NOISE_FLOOR * np.sqrt(1 + NOISE_CORNER / frequency)
    return density * np.abs(noise_gain(frequency))


def hd3_wave(time):
    phase     = 2 * np.pi * TONE_HZ * time
    amplitude = np.where(time < 1 / TONE_HZ, HD3_EARLY, HD3_AMPLITUDE)
    third     = HD3_AMPLITUDE * 10 ** (HD3_DBC / 20)
    return HD3_OFFSET + amplitude * np.sin(phase) \
        + third * np.sin(3 * phase + 0.4)


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def wrdata_text(scale_name, scale, vectors):
    """Text in the layout of ngspice wrdata with wr_singlescale and
    wr_vecnames, a complex vector taking two columns."""
    names   = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        if np.iscomplexobj(values):
            names   += [name, name]
            columns += [np.real(values), np.imag(values)]
        else:
            names.append(name)
            columns.append(np.asarray(values, dtype=float))

    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w", encoding="ascii",
              newline="\n") as handle:
        handle.write(text)


def replace_line(text, number, line):
    lines = text.split("\n")
    lines[number] = line
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Bench folders
# ------------------------------------------------------------------------------

def ac_text(per_decade):
    frequency = sweep(1e4, 1e9, per_decade)
    vin       = np.full(len(frequency), AC_VIN)
    return wrdata_text("frequency", frequency,
                       [("vout", ac_gain(frequency) * vin), ("vin", vin)])


def loop_text(loop, sign=1):
    frequency = sweep(1e3, 1e10, 10)
    return wrdata_text("frequency", frequency,
                       [("t", sign * two_pole(frequency, loop))])


def write_good(folder):
    write(folder, "ac.dat", ac_text(10))

    frequency = sweep(1e5, 1e9, 20)
    ones      = np.ones(len(frequency), dtype=complex)
    write(folder, "bandwidth.dat", wrdata_text(
        "frequency", frequency, [("vout", bw_gain(frequency)), ("vin", ones)]))

    frequency = sweep(1e4, 1e9, 10)
    ones      = np.ones(len(frequency), dtype=complex)
    write(folder, "noise.dat", wrdata_text(
        "frequency", frequency, [("onoise", output_noise(frequency))]))
    write(folder, "gain.dat", wrdata_text(
        "frequency", frequency,
        [("vout", noise_gain(frequency)), ("vin", ones)]))

    time = np.arange(9 * HD3_POINTS + 1) / (HD3_POINTS * TONE_HZ)
    write(folder, "hd3.dat", wrdata_text("time", time,
                                         [("vout", hd3_wave(time))]))

    write(folder, "loop_dm.dat", loop_text(LOOP_DM))
    write(folder, "loop_cm.dat", loop_text(LOOP_CM))
    write(folder, "loop_pgate.dat", loop_text(LOOP_PGATE))

    # Coarse early points with a wrong gain, so a wrong start shows
    steps  = FUNCTION_PERIODS * FUNCTION_POINTS
    early  = np.array([0.0, 2e-6, 4e-6, 6e-6, 8e-6])
    late   = FUNCTION_START + np.arange(steps + 1) / (FUNCTION_POINTS
                                                     * TONE_HZ)
    time   = np.concatenate((early, late))
    phase  = 2 * np.pi * TONE_HZ * time
    vin    = 0.9 + 0.03 * np.sin(phase)
    gain   = np.where(time < FUNCTION_START, 2.0,
                      10 ** (FUNCTION_GAIN_DB / 20))
    vout   = 0.02 + 0.03 * gain * np.sin(phase - 0.7) \
        + 0.002 * np.sin(3 * phase)
    write(folder, "function.dat", wrdata_text(
        "time", time, [("vout", vout), ("vin", vin)]))

    time, vcm = zip(*STARTUP)
    vref = 0.9 * np.minimum(np.array(time) / 1e-6, 1.0)
    write(folder, "startup.dat", wrdata_text("time", time,
                                             [("vcm", vcm), ("vref", vref)]))


def write_swapped(folder):
    write(folder, "loop_dm.dat", loop_text(LOOP_CM))
    write(folder, "loop_cm.dat", loop_text(LOOP_DM))
    write(folder, "loop_pgate.dat", loop_text(LOOP_PGATE))


def write_bad(folder):
    coarse = ac_text(2)
    header = coarse.split("\n")[0]
    fields = coarse.split("\n")[3].split()

    write(os.path.join(folder, "bad_garbled"), "ac.dat",
          replace_line(coarse, 3, " " + "  ".join(fields[:4])))
    write(os.path.join(folder, "bad_nan"), "ac.dat",
          replace_line(coarse, 3, " " + "  ".join(fields[:2] + ["nan"]
                                                  + fields[3:])))
    write(os.path.join(folder, "bad_column"), "ac.dat",
          replace_line(coarse, 0, header.replace("vout", "v(out)")))

    time = np.arange(5 * 12 + 1) / (12 * TONE_HZ)
    write(os.path.join(folder, "bad_short"), "hd3.dat",
          wrdata_text("time", time, [("vout", hd3_wave(time + 1e-6))]))

    write(os.path.join(folder, "bad_sign"), "loop_dm.dat",
          loop_text(LOOP_DM, sign=-1))

    time = np.linspace(0, 20e-6, 21)
    vref = 0.9 * np.minimum(time / 1e-6, 1.0)
    write(os.path.join(folder, "bad_settle"), "startup.dat",
          wrdata_text("time", time, [("vcm", 1.28 * np.minimum(time / 2e-6,
                                                                1.0)),
                                     ("vref", vref)]))
    write(os.path.join(folder, "bad_no_vref"), "startup.dat",
          wrdata_text("time", time, [("vcm", vref)]))

    coarse = sweep(1e4, 1e9, 5)
    fine   = sweep(1e4, 1e9, 10)
    write(os.path.join(folder, "bad_grid"), "noise.dat", wrdata_text(
        "frequency", coarse, [("onoise", output_noise(coarse))]))
    write(os.path.join(folder, "bad_grid"), "gain.dat", wrdata_text(
        "frequency", fine,
        [("vout", noise_gain(fine)), ("vin", np.ones(len(fine), complex))]))


# ------------------------------------------------------------------------------
# Pair folders
# ------------------------------------------------------------------------------

def pair_gain(frequency):
    return 10 ** (PAIR_GAIN_DB / 20) / (1 + 1j * frequency / PAIR_POLE_HZ)


def pair_text(frequency, ratio):
    """Both channels' outputs from one input, Q as ratio times I."""
    vin    = np.full(len(frequency), PAIR_VIN)
    vout_i = pair_gain(frequency) * vin
    return wrdata_text("frequency", frequency,
                       [("vout_i", vout_i), ("vout_q", ratio * vout_i),
                        ("vin", vin)])


def deck_sweep():
    """The three points of the pair's AC decks, the middle one on 2 MHz."""
    return np.array([1.98e6, 2e6, 2.02e6])


def function_iq_text(gain_q_db=FUNCTION_IQ_GAIN_DB[1]):
    early = np.array([0.0, 2e-6, 4e-6, 6e-6, 8e-6])
    steps = FUNCTION_PERIODS * FUNCTION_POINTS
    late  = FUNCTION_START + np.arange(steps + 1) / (FUNCTION_POINTS
                                                    * TONE_HZ)
    time  = np.concatenate((early, late))
    phase = 2 * np.pi * TONE_HZ * time

    # Early points carry a wrong gain, so a wrong start shows
    vin_i  = FUNCTION_IQ_TONE * np.sin(phase)
    vin_q  = FUNCTION_IQ_TONE * np.cos(phase)
    gain_i = np.where(time < FUNCTION_START, 3.0,
                      10 ** (FUNCTION_IQ_GAIN_DB[0] / 20))
    gain_q = np.where(time < FUNCTION_START, 3.0, 10 ** (gain_q_db / 20))
    vout_i = 0.01 + FUNCTION_IQ_TONE * gain_i * np.sin(phase - 0.7)
    vout_q = -0.01 + FUNCTION_IQ_TONE * gain_q * np.cos(phase - 0.7)
    return wrdata_text("time", time, [("vout_i", vout_i), ("vout_q", vout_q),
                                      ("vin_i", vin_i), ("vin_q", vin_q)])


def write_pair(folder):
    write(os.path.join(folder, "pair_gain"), "irr.dat",
          pair_text(sweep(1e6, 4e6, 20), IRR_GAIN_RATIO))
    write(os.path.join(folder, "pair_phase"), "irr.dat",
          pair_text(deck_sweep(), np.exp(1j * np.radians(IRR_PHASE_DEG))))

    good = os.path.join(folder, "pair_good")
    write(good, "crosstalk.dat", pair_text(
        deck_sweep(), 10 ** (CROSSTALK_DB / 20) * np.exp(1j * CROSSTALK_PHASE)))
    write(good, "function_iq.dat", function_iq_text())

    equal = os.path.join(folder, "pair_equal")
    write(equal, "irr.dat", pair_text(deck_sweep(), 1.0))
    write(equal, "crosstalk.dat", pair_text(deck_sweep(), 0.0))


def write_pair_bad(folder):
    text   = pair_text(deck_sweep(), 1.01)
    header = text.split("\n")[0]
    fields = text.split("\n")[2].split()

    write(os.path.join(folder, "pair_garbled"), "irr.dat",
          replace_line(text, 2, " " + "  ".join(fields[:6])))
    write(os.path.join(folder, "pair_nan"), "irr.dat",
          replace_line(text, 2, " " + "  ".join(fields[:3] + ["nan"]
                                                + fields[4:])))
    write(os.path.join(folder, "pair_no_q"), "crosstalk.dat",
          replace_line(text, 0, header.replace("vout_q", "v(outq)")))
    write(os.path.join(folder, "pair_dead_q"), "function_iq.dat",
          function_iq_text(gain_q_db=-400.0))


# ------------------------------------------------------------------------------
# Reader cases
# ------------------------------------------------------------------------------

READER = {
    "empty.dat":            "",
    "header_only.dat":      " time            vout           \n",
    "no_header.dat":        " 0.00000000e+00  1.00000000e+00 \n"
                            " 1.00000000e-09  2.00000000e+00 \n",
    "short_row.dat":        " time            vout            x\n"
                            " 0.00000000e+00  1.00000000e+00  3.0e+00 \n"
                            " 1.00000000e-09  2.00000000e+00 \n",
    "long_row.dat":         " time            vout           \n"
                            " 0.00000000e+00  1.00000000e+00 \n"
                            " 1.00000000e-09  2.00000000e+00  5.0e+00 \n",
    "text_field.dat":       " time            vout           \n"
                            " 0.00000000e+00  1.00000000e+00 \n"
                            " 1.00000000e-09  1.0O000000e+00 \n",
    "nan.dat":              " time            vout           \n"
                            " 0.00000000e+00  1.00000000e+00 \n"
                            " 1.00000000e-09 -nan \n",
    "infinite.dat":         " time            vout           \n"
                            " 0.00000000e+00  inf \n",
    "decreasing.dat":       " time            vout           \n"
                            " 0.00000000e+00  1.00000000e+00 \n"
                            " 2.00000000e-09  2.00000000e+00 \n"
                            " 1.00000000e-09  3.00000000e+00 \n",
    "repeated_scale.dat":   " frequency       vout            vout            "
                            "frequency       vin             vin            \n"
                            " 1.00000000e+03  1.0e+00  0.0e+00  1.00000000e+03"
                            "  1.0e+00  0.0e+00 \n",
    "duplicate_vector.dat": " time            vout            x               "
                            "vout           \n"
                            " 0.00000000e+00  1.0e+00  2.0e+00  3.0e+00 \n",
    "two_blocks.dat":       " time            vout           \n"
                            " 0.00000000e+00  1.00000000e+00 \n"
                            "\n"
                            " 0.00000000e+00  2.00000000e+00 \n",
}


def write_reader(folder):
    for name, text in READER.items():
        write(folder, name, text)

    frequency = np.array([1e3, 1e4, 1e5])
    write(folder, "ac_complex.dat", wrdata_text(
        "frequency", frequency,
        [("v(outp)", np.array([1 - 0.5j, 2 + 0.25j, -3 + 1j])),
         ("v(outn)", np.array([-1 + 0.5j, -2 - 0.25j, 3 - 1j]))]) + "\n")

    # The second and third time points print alike, as wrdata can round them
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    write(folder, "tran_real.dat", wrdata_text(
        "time", time, [("vout", np.array([0.0, 0.5, 0.5, 1.0])),
                       ("v(x)", np.array([1.8, 1.8, 1.7, 1.6]))]))


def block_sweep():
    return sweep(1e5, 1e9, 20)


def noise_printout(devices, total, frequency=TONE_HZ):
    lines  = [f"frequency = {frequency:.6e}", f"inoise_spectrum = {total / 10:.6e}"]
    lines += [f"{name} = {value:.6e}" for name, value in devices]
    lines += [f"onoise_spectrum = {total:.6e}"]
    return "\n".join(lines) + "\n"


def noise_total(blocks):
    return float(np.sqrt(sum(value ** 2 for value in blocks.values())))


def write_blocks(folder):
    frequency = block_sweep()
    write(folder, "input.dat", wrdata_text("frequency", frequency, [
        ("gm", BLOCK_GM / (1 + 1j * frequency / BLOCK_POLE_HZ))]))
    write(folder, "output.dat", wrdata_text("frequency", frequency, [
        ("copy", BLOCK_COPY * np.ones_like(frequency) + 0j)]))
    omega = 2 * np.pi * frequency
    write(folder, "matrix.dat", wrdata_text("frequency", frequency, [
        ("z", BLOCK_RL / (1 + 1j * omega * BLOCK_RL * BLOCK_C_OUT))]))
    write(folder, "noise_devices.txt",
          noise_printout(NOISE_DEVICES, noise_total(NOISE_BLOCKS)))


def write_blocks_bad(folder):
    total = noise_total(NOISE_BLOCKS)
    write(os.path.join(folder, "blocks_garbled"), "noise_devices.txt",
          noise_printout(NOISE_DEVICES, total).replace(
              "onoise_r.xfix.rbias = ", "onoise_r.xfix.rbias "))
    write(os.path.join(folder, "blocks_sum"), "noise_devices.txt",
          noise_printout(NOISE_DEVICES, 2 * total))
    write(os.path.join(folder, "blocks_instance"), "noise_devices.txt",
          noise_printout(NOISE_DEVICES + [("onoise_r.xdut.xspare.r0", 1e-12)],
                         total))
    write(os.path.join(folder, "blocks_frequency"), "noise_devices.txt",
          noise_printout(NOISE_DEVICES, total, frequency=1e6))
    write(os.path.join(folder, "blocks_no_total"), "noise_devices.txt",
          "\n".join(noise_printout(NOISE_DEVICES, total).splitlines()[:-1])
          + "\n")

    # The output impedance turns inductive, so it has no capacitance
    frequency = block_sweep()
    write(os.path.join(folder, "blocks_inductive"), "matrix.dat",
          wrdata_text("frequency", frequency, [
              ("z", BLOCK_RL * (1 + 1j * frequency / 1e7))]))


def write_all(folder):
    write_good(os.path.join(folder, "good"))
    write_swapped(os.path.join(folder, "swapped"))
    write_bad(folder)
    write_reader(os.path.join(folder, "reader"))
    write_blocks(os.path.join(folder, "blocks"))
    write_blocks_bad(folder)
    write_pair(folder)
    write_pair_bad(folder)


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else HERE)
