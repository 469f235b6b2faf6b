# ------------------------------------------------------------------------------
# make_cases.py : generates the test data files in this folder
# ------------------------------------------------------------------------------

import csv
import io
import json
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

# Trim search: comparator records as (dlo, dhi, vlo, vhi, offset) and words
# as (sign, magnitude, untrimmed, unit, residual) for I and Q, in V at the
# output. The word of 16 units, the neighbour of the final word and the stage
# ahead follow from them.
DCOC_COMPARATORS = {"i": (0, 1, -0.0102, 0.0098,  0.0002),
                    "q": (0, 1, -0.0095, 0.0105, -0.0005)}
DCOC_WORDS = {
    0: ((1,  7, 10.8e-3, 1.55e-3,  0.35e-3), (0,  5,  -7.9e-3, 1.55e-3, -0.15e-3)),
    1: ((1,  8, 13.9e-3, 1.80e-3, -0.50e-3), (0,  6, -10.4e-3, 1.80e-3,  0.40e-3)),
    2: ((1, 11, 24.1e-3, 2.20e-3,  0.30e-3), (0,  8, -17.3e-3, 2.20e-3, -0.10e-3)),
    3: ((1, 14, 41.0e-3, 2.95e-3, -0.90e-3), (0, 10, -29.8e-3, 2.95e-3,  0.60e-3)),
    4: ((1,  7, 10.6e-3, 1.55e-3, -0.20e-3), (0,  5,  -8.1e-3, 1.55e-3,  0.45e-3)),
    5: ((1,  8, 14.2e-3, 1.80e-3,  0.10e-3), (0,  6, -10.6e-3, 1.80e-3, -0.30e-3)),
    6: ((1, 11, 24.5e-3, 2.20e-3,  0.70e-3), (0,  8, -17.7e-3, 2.20e-3,  0.20e-3)),
    7: ((1, 23, 85.1e-3, 3.70e-3,  1.20e-3), (0, 14, -52.0e-3, 3.60e-3, -1.10e-3)),
    8: ((1,  5,  6.3e-3, 1.25e-3, -0.05e-3), (0,  3,  -4.6e-3, 1.25e-3,  0.25e-3))}
DCOC_STAGE_V = 30e-3         # 3 mV ahead through the 20 dB code
DCOC_STEP    = 1.05          # of the unit, the step at the final word

# Calibrating transient on the schedule of benches/function_iq.sp, with
# gains and residuals per (code, channel) and signed words on the pins
FIQ_RESET_END  = 2e-6
FIQ_CAL_ON     = 11e-6
FIQ_TONE_ON    = 31e-6
FIQ_STEP       = 34e-6
FIQ_END        = 37e-6
FIQ_READY      = 28.5e-6     # 17.5 us of calibration
FIQ_PIN_DELAY  = 130e-9      # four clocks and the bridges after the step
FIQ_SUPPLY     = 1.8
FIQ_OFFSET     = {"i": 8e-3, "q": -5e-3}
FIQ_TONE       = {0: 0.15 / 10 ** 0.125, 7: 0.015}
FIQ_LAG_DEG    = 12.0
FIQ_UNTRIMMED  = {"i": 0.062, "q": -0.037}
FIQ_SEARCHING  = {"i": 42, "q": -21}
FIQ_GAIN_DB    = {(0, "i"): 2.5,    (0, "q"): 2.8,
                  (7, "i"): 20.0,   (7, "q"): 19.8}
FIQ_RESIDUAL_V = {(0, "i"): 1.2e-3, (0, "q"): -2.3e-3,
                  (7, "i"): -3.4e-3, (7, "q"): 4.5e-3}
FIQ_WORDS      = {(0, "i"): 7,      (0, "q"): -5,
                  (7, "i"): 23,     (7, "q"): -14}
FIQ_STEP_S     = 25e-9       # mean time step in the records
FIQ_DIGITS     = 5

# Trim run of sweeps/trim.toml for the offset plot
TRIM_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
TRIM_SAMPLES = 20
TRIM_LAYOUTS = ("bodpga_input", "bodpga_output", "bodpga_dac")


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

def wrdata_text(scale_name, scale, vectors, digits=8):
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
        lines.append("".join(f"{value: .{digits}e} " for value in row))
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


def write_pair(folder):
    write(os.path.join(folder, "pair_gain"), "irr.dat",
          pair_text(sweep(1e6, 4e6, 20), IRR_GAIN_RATIO))
    write(os.path.join(folder, "pair_phase"), "irr.dat",
          pair_text(deck_sweep(), np.exp(1j * np.radians(IRR_PHASE_DEG))))

    good = os.path.join(folder, "pair_good")
    write(good, "crosstalk.dat", pair_text(
        deck_sweep(), 10 ** (CROSSTALK_DB / 20) * np.exp(1j * CROSSTALK_PHASE)))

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


# ------------------------------------------------------------------------------
# Trim folders
# ------------------------------------------------------------------------------

GENERATED = ("Every file in this folder is written by "
             "tests/cases/make_cases.py.\n"
             "Run python3 tests/cases/make_cases.py to write them again; "
             "do not edit them by hand.\n")

NGSPICE_HEAD = ["Note: Compatibility modes selected: hs a", "", "",
                "Circuit: bodpga dcoc bench", ""]
NGSPICE_OP   = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                "", "Using KLU as Direct Linear Solver", "",
                "No. of Data Rows : 1"]


def ngspice_number(value):
    """A vector as ngspice's echo prints it."""
    return f"{value:.6G}"


def dcoc_records():
    """Comparator and word records of the search, in the order printed."""
    records = []
    for channel, (dlo, dhi, vlo, vhi, offset) in DCOC_COMPARATORS.items():
        records.append(f"dcoc comparator channel={channel} dlo={dlo} dhi={dhi} "
                       f"vlo={ngspice_number(vlo)} vhi={ngspice_number(vhi)} "
                       f"offset={ngspice_number(offset)}")
    for code, pair in DCOC_WORDS.items():
        for channel, word in zip("iq", pair):
            sign, magnitude, untrimmed, unit, residual = word
            z16   = untrimmed - (1 if sign else -1) * 16 * unit
            neighbour = residual + (1 if sign else -1) * DCOC_STEP * unit
            stage = f" stage={ngspice_number(untrimmed + DCOC_STAGE_V)}" \
                if code == 7 else ""
            records.append(
                f"dcoc word code={code} channel={channel} sign={sign} "
                f"magnitude={magnitude} untrimmed={ngspice_number(untrimmed)} "
                f"residual={ngspice_number(residual)} "
                f"neighbour={ngspice_number(neighbour)} z16={ngspice_number(z16)}"
                f"{stage}")
    return records


def dcoc_log(records, done=True):
    """The log of a search, each pair of records after operating points."""
    lines = list(NGSPICE_HEAD)
    for first in range(0, len(records), 2):
        lines += NGSPICE_OP * 3 + records[first:first + 2]
    if done:
        lines.append("dcoc done")
    return "\n".join(lines) + "\n"


def write_dcoc(folder):
    records = dcoc_records()
    write(folder, "dcoc_log.txt", dcoc_log(records))
    write(folder, "dcoc_log_no_done.txt", dcoc_log(records, done=False))
    write(folder, "dcoc_log_missing_code.txt", dcoc_log(
        [line for line in records if "code=5 channel=q" not in line]))
    write(folder, "dcoc_log_garbled_value.txt", dcoc_log(
        [line.replace("magnitude=10 ", "magnitude=abc ") for line in records]))
    write(folder, "dcoc_log_bare_field.txt", dcoc_log(
        [line.replace("code=4 channel=i", "code=4 channel i")
         for line in records]))
    write(folder, "dcoc_log_unknown_record.txt", dcoc_log(
        records + ["dcoc trial code=3 channel=i bit=5 decision=1"]))


def fiq_time(end):
    """Coarse steps outside the records of the codes, and uneven steps like
    ngspice's in them that miss 32 and 35 us and land on the step at 34 us."""
    time = [0.0, 0.25e-6, 0.5e-6, 0.75e-6, 1e-6, FIQ_RESET_END,
            FIQ_RESET_END + 1e-9, FIQ_CAL_ON, FIQ_CAL_ON + 1e-9,
            FIQ_CAL_ON + 0.1e-6]
    time += list(np.arange(3e-6, 31.6e-6, 1e-6))
    time += list(np.arange(34.1e-6, 34.95e-6, 0.1e-6))
    for ready in (FIQ_READY, 32.5e-6, 34.5e-6):
        time += [ready - 5e-9, ready]

    for first, last in ((31.9037e-6, FIQ_STEP), (34.9213e-6, end)):
        now, step = first, 0
        while now < last:
            time.append(now)
            now  += FIQ_STEP_S + 8e-9 * np.sin(0.9 * step)
            step += 1
    time += [FIQ_STEP, end]

    printed = {float(f"{t:.{FIQ_DIGITS}e}") for t in time if t <= end}
    return np.array(sorted(printed))


def fiq_word_levels(words):
    """sgn and mag5..mag0 of a signed word at each point, in volts."""
    sign  = np.where(words > 0, FIQ_SUPPLY, 0.0)
    bits  = [np.where((np.abs(words) >> bit) & 1, FIQ_SUPPLY, 0.0)
             for bit in reversed(range(6))]
    return [sign] + bits


def function_iq_text(ready_at=FIQ_READY, end=FIQ_END):
    """The deck's wrdata table, ready rising at ready_at or never."""
    time   = fiq_time(end)
    code   = np.where(time > FIQ_STEP, 7, 0)
    ready  = np.zeros(len(time)) if ready_at is None \
        else np.where(time >= ready_at, FIQ_SUPPLY, 0.0)
    done   = ready > 0
    phase  = 2 * np.pi * TONE_HZ * (time - FIQ_TONE_ON)
    tone   = np.where(time < FIQ_TONE_ON, 0.0,
                      np.where(code == 0, FIQ_TONE[0], FIQ_TONE[7]))
    lag    = np.radians(FIQ_LAG_DEG)
    shapes = {"i": np.sin, "q": np.cos}

    vectors, pins = {}, []
    for channel, shape in shapes.items():
        gain   = 10 ** (np.where(code == 0, FIQ_GAIN_DB[(0, channel)],
                                 FIQ_GAIN_DB[(7, channel)]) / 20)
        offset = np.where(done, np.where(code == 0,
                                         FIQ_RESIDUAL_V[(0, channel)],
                                         FIQ_RESIDUAL_V[(7, channel)]),
                          FIQ_UNTRIMMED[channel])
        vectors[f"vout_{channel}"] = offset + gain * tone * shape(phase - lag)
        vectors[f"vin_{channel}"]  = FIQ_OFFSET[channel] + tone * shape(phase)

        applied = np.where(time >= FIQ_STEP + FIQ_PIN_DELAY,
                           FIQ_WORDS[(7, channel)], FIQ_WORDS[(0, channel)])
        words   = np.where(done, applied, FIQ_SEARCHING[channel])
        names   = [f"sgn_{channel}"] + [f"mag{bit}_{channel}"
                                      for bit in reversed(range(6))]
        pins   += list(zip(names, fiq_word_levels(words)))

    supply = FIQ_SUPPLY * np.minimum(time / 1e-6, 1.0)
    reset  = np.where(time > FIQ_RESET_END, FIQ_SUPPLY, 0.0)
    cal    = np.where(time > FIQ_CAL_ON, FIQ_SUPPLY, 0.0)
    columns = [(name, vectors[name]) for name in
               ("vout_i", "vout_q", "vin_i", "vin_q")]
    columns += [("supply", supply), ("rst_a", reset), ("cal_a", cal)]
    columns += pins + [("ready", ready)]
    return wrdata_text("time", time, columns, digits=FIQ_DIGITS)


def write_function_iq(folder):
    write(folder, "function_iq.dat", function_iq_text())
    write(folder, "function_iq_never_ready.dat", function_iq_text(None))
    write(folder, "function_iq_ready_at_reset.dat", function_iq_text(0.0))
    write(folder, "function_iq_ready_in_tone.dat", function_iq_text(32.5e-6))
    write(folder, "function_iq_ready_late.dat", function_iq_text(34.5e-6))
    write(folder, "function_iq_short.dat", function_iq_text(end=36e-6))


def trim_residual_mv(corner, sample, code, channel):
    """Residual of one record of the run, as its values.csv prints it."""
    place = TRIM_CORNERS.index(corner)
    side  = "iq".index(channel)
    angle = 0.37 * sample * (place + 1) + 1.1 * code + 2.0 * side
    value = 6.0 * np.sin(angle) + 0.4 * place
    return round(float(value), 3)


def trim_values_text():
    """values.csv as signoff writes it, the dcoc row among others."""
    stream = io.StringIO()
    table  = csv.writer(stream)
    table.writerow(["row", "where", "value", "unit", "netlist"])
    for corner in TRIM_CORNERS:
        for sample in range(1, TRIM_SAMPLES + 1):
            for code in range(9):
                for channel in "iq":
                    value = trim_residual_mv(corner, sample, code, channel)
                    table.writerow(["dcoc", f"{corner} sample {sample}",
                                    value, "mV", "configured"])
    for corner in TRIM_CORNERS:
        table.writerow(["trim_range_i", f"{corner}, sigma of 20 samples",
                        0.0812, "", "configured"])
    table.writerow(["function_iq_offset", "tt", 1.2, "mV", "configured"])
    return stream.getvalue()


def write_trim_run(folder):
    inputs = ["benches/dcoc.sp", "design/bodpga_cmp.spice"]
    inputs += [f"build/gds/{cell}.gds" for cell in TRIM_LAYOUTS]
    report = {"name":    "bodpga_trim",
              "verdict": "PASS",
              "inputs":  {name: "0" * 64 for name in sorted(inputs)}}
    write(folder, "report.json", json.dumps(report, indent=1) + "\n")
    write(os.path.join(folder, "spec"), "values.csv", trim_values_text())
    write(folder, "README", GENERATED)


def write_trim(folder):
    write_dcoc(folder)
    write_function_iq(folder)
    write(folder, "README.txt", GENERATED)


# ------------------------------------------------------------------------------
# Co-simulated runs
# ------------------------------------------------------------------------------

COSIM_PERIOD  = 31.25e-9
COSIM_CLOCKS  = 12
COSIM_INPUTS  = ("rst_a", "cal_a", "recal_a", "gain3_a", "gain2_a",
                 "gain1_a", "gain0_a", "cmp_i", "cmp_q")
COSIM_PINS    = (("degen", "load3", "load2", "load1", "load0")
                 + tuple(f"{stem}_{channel}" for channel in "iq" for stem in
                         ("sgn", "mag5", "mag4", "mag3", "mag2", "mag1",
                          "mag0"))
                 + ("half", "sense", "strobe", "ready"))
COSIM_REVERSAL = ("Error: time reversal (1.921874e-06->1.920422212e-06) in "
                  "Icarus Shim VPI!")


def cosim_log(reversals, extra=()):
    lines  = list(NGSPICE_HEAD) + ["Initial Transient Solution", ""]
    lines += [COSIM_REVERSAL] * reversals
    lines += list(extra) + ["No. of Data Rows : 4512"]
    return "\n".join(lines) + "\n"


def cosim_record(high=None, cmp_edge=None, ramp=False, reset_at=None):
    """Clocks under reset with every pin low, or one of the faults.

    high is (pin, clock) of a pin left high for that clock, cmp_edge the
    clock whose reading cmp_i crosses, ramp a supply still rising over the
    first clocks and reset_at the time reset is released.
    """
    time   = np.round(np.arange(0, COSIM_CLOCKS * COSIM_PERIOD, 0.5e-9), 13)
    supply = FIQ_SUPPLY * (np.minimum(time / (4 * COSIM_PERIOD), 1.0)
                           if ramp else np.ones(len(time)))
    columns = {name: np.zeros(len(time)) for name in COSIM_INPUTS + COSIM_PINS}
    if reset_at is not None:
        columns["rst_a"] = np.where(time > reset_at, FIQ_SUPPLY, 0.0)
    if cmp_edge is not None:
        edge = (cmp_edge + 0.5) * COSIM_PERIOD - 1e-9
        columns["cmp_i"] = np.where(time >= edge, FIQ_SUPPLY, 0.0)
    if high is not None:
        pin, clock = high
        start = (clock + 0.5) * COSIM_PERIOD + 3e-9
        columns[pin] = np.where((time >= start)
                                & (time < start + COSIM_PERIOD), FIQ_SUPPLY,
                                0.0)
    vectors = [("supply", supply)] + [(name, columns[name]) for name in
                                      COSIM_INPUTS + COSIM_PINS]
    return wrdata_text("time", time, vectors, digits=6)


def write_cosim(folder):
    write(folder, "log_clean.txt", cosim_log(0))
    write(folder, "log_reversals.txt", cosim_log(3))
    write(folder, "log_other_error.txt", cosim_log(
        2, ["Error: no such vector ready"]))
    write(folder, "record_reset.dat", cosim_record())
    write(folder, "record_pin_high.dat", cosim_record(high=("strobe", 6)))
    write(folder, "record_cmp_at_edge.dat", cosim_record(cmp_edge=5))
    write(folder, "record_ramp.dat", cosim_record(ramp=True))
    write(folder, "record_early_reset.dat", cosim_record(
        ramp=True, reset_at=1.2 * COSIM_PERIOD))
    write(folder, "README.txt", GENERATED)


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
    write_trim(os.path.join(folder, "trim"))
    write_cosim(os.path.join(folder, "cosim"))


def write_runs(folder):
    """Folders of signoff runs, apart from write_all as they hold no tables."""
    write_trim_run(os.path.join(folder, "trim_run"))


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else HERE
    write_all(target)
    write_runs(target)
