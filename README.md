# bodpga

bodpga is a pseudo-differential programmable gain amplifier for the I or Q
baseband of a low-IF Bluetooth Low Energy receiver on SKY130. It takes the
2 MHz IF from the channel filter at 0.9 V common mode, gives eight gains from
2.5 to 20 dB in 2.5 dB steps and drives a sampling ADC of 2 pF per output,
from 1.62 to 1.98 V and -40 to 85 C.

The gain is a ratio of resistors and device counts. Gm-boosted source
degeneration makes the input transconductance nearly 1/RS, and the boost
device M6 is copied four times into the output branch, so the differential
gain is N (RL || RLd/2) / (n RS/2) with N = 4. An lvt cascode with its gate on
the input holds the copy at M6's drain voltage at every corner.

## 1 Block diagram

The core has five blocks, one SPICE subcircuit each under design/, joined by
design/bodpga.spice.

```
                 vdd           ibias (10 uA in)
                  |                 |
            +-----------+     +-----------+   vref = vdd/2
   degen -->|   input   |<----|   bias    |------------------+
   inp --+->|   stage   | vbp +-----------+ vbn              |
   inn -+|->| M1, IB, RS|           |                        v
        ||  +-----------+           |                 +-------------+
        ||     a  | ^ s             |        pgate    |    cmfb     |
        ||        v |               |     +-----------| 5T OTA, Rcm |
        ||  +-----------------+     |     |           +-------------+
        |+->|  second stage   |<----+-----+              ^       ^
        +-->| M6:M14 1:4, Mc, |------ outp --------------+-------|----> ADC
            | RL, pMOS sources|------ outn ----------------------+----> ADC
            +-----------------+       |        |
                               +-----------------+
   load[3:0] ----------------->|  load matrix    |
                               +-----------------+
```

The gain codes are set by static pins. The table lists them.

| Code | Gain (dB) | degen | load3..load0 |
|---|---|---|---|
| 7 | 20.0 | 0 | 0000 |
| 6 | 17.5 | 0 | 0001 |
| 5 | 15.0 | 0 | 0011 |
| 4 | 12.5 | 0 | 0111 |
| 3 | 10.0 | 1 | 0000 |
| 2 | 7.5 | 1 | 0001 |
| 1 | 5.0 | 1 | 0011 |
| 0 | 2.5 | 1 | 0111 |
| -1 | 0.0 | 1 | 1111 |

Code -1 is an extension below the specified range, judged by stretch rows of
the project's own.

## 2 Results

The figures below come from one run of `signoff run signoff/bodpga.toml` at
its five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) with the benches
under benches/. The input stage, second stage and load matrix are simulated
from their extracted layouts (capacitance only), and the common-mode loop and
bias from their schematics, which are not drawn. The wiring between blocks is
an estimate in design/bodpga.spice, since the top level is not drawn either.
signoff words these rows "met on the schematic" because two leaves have no
layout. The model rows are judged on the figures of bodpga/model.py, whose
parameters come from the block testbenches under benches/blocks/ in the same
run and at the same corner.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Gain error, every code | within 1.0 dB | +0.269 dB | ff_cold, code 7 | met |
| Gain error, 8 mismatch samples | within 1.0 dB | -0.257 dB | tt, code 4 | met |
| Bandwidth, 20 dB code, 2 pF | at least 8 MHz | 12.47 MHz | ss_hot | met |
| Input-referred noise at 2 MHz | at most 40 nV/rtHz | 30.2 nV/rtHz | ss_hot | met |
| HD3 at 0.6 Vpp, codes 0 and 7 | at most -40 dBc | -45.8 dBc | ss_hot, code 0 | met |
| Phase margin, gm-boost loops | at least 45 deg | 72.6 deg | ff_cold, 0.7 pF, code 4 | met |
| Phase margin, common-mode loop | at least 45 deg | 58.8 deg | ff_cold, 2 pF, code 0 | met |
| Power at tt | at most 1.5 mW | 1.087 mW | tt | met |
| Function from power-up at tt | within 1.0 dB | -0.125 dB | tt, code 0 | met |
| Function from power-up | within 1.0 dB | +0.268 dB | ff_cold, code 7 | met |
| Start-up of the output common mode | at most 10 us | 0.040 us | ss_cold | met |
| Model against transistors, every code | within 0.3 dB | +0.006 dB | ss_cold | met |
| Model gain error, every code | within 1.0 dB | +0.267 dB | ff_cold | met |
| Model bandwidth, 20 dB code, 2 pF | at least 8 MHz | 12.44 MHz | ss_hot | met |
| Model input-referred noise | at most 40 nV/rtHz | 30.2 nV/rtHz | ss_hot | met |
| Bandwidth (stretch) | at least 12 MHz | 12.47 MHz | ss_hot | met |
| Offset sigma (stretch) | at most 5 mV | 2.68 mV | tt, 20 samples | met |
| Gain error of code -1 (stretch) | within 1.0 dB | -0.160 dB | ff_hot | met |
| HD3 of code -1 (stretch) | at most -40 dBc | -36.7 dBc | ss_cold | missed |

That run ends in SIGNOFF PASS, with both planted faults of this
configuration caught, and `signoff run --release` on each of the four
configurations in signoff/ ends in SIGNOFF PASS as well. The stretch row
that is missed gates nothing and stays listed in signoff/pending.

Each drawn block also has a configuration of its own, signoff/BLOCK.toml,
which runs both DRC decks (KLayout's and Magic's), LVS against the block's
schematic and the gain error row at tt, ss_cold and ff_hot with that block
extracted and the other leaves from their schematics. The table gives the
result of `signoff run` on each, where every one ended in SIGNOFF PASS.

| Block | Area (um2) | DRC | LVS | Worst gain error, block extracted |
|---|---|---|---|---|
| bodpga_input | 1435.9 | clean | match | -0.183 dB, ff_hot, code 4 |
| bodpga_output | 2117.3 | clean | match | -0.166 dB, ff_hot, code 4 |
| bodpga_matrix | 2715.8 | clean | match | -0.169 dB, ff_hot, code 4 |

Three planted faults, each a patch under tests/faults/ that signoff applies
to a copy of the project, must be caught in every run. The table lists them
with the check that caught them in the runs above.

| Patch | Slip | Caught by |
|---|---|---|
| cmfb_inputs_swapped.patch | OTA inputs of the common-mode loop swapped | startup row, signoff/bodpga.toml |
| m14n_drain_on_p_side.patch | M14n drains drawn onto the p side cascode | lvs, signoff/bodpga_output.toml |
| m14n_gate_on_p_side.patch | one M14n gate on a_p, in schematic and layout alike | model_gain_error row, signoff/bodpga.toml |

The last one passes DRC and LVS, so only a figure can catch it. The model's
copy ratio falls to 3.47 and its gain errors to between -1.43 and -0.91 dB,
with 38 of the 40 values outside the 1 dB band.

The open items, with their reasons, are listed in signoff/pending.

## 3 Layout

layout/bodpga_layout.py draws the input stage, the second stage and the load
matrix with klayout.db from the kit's layer table, one top cell each named as
its subcircuit, and writes them to build/gds/. The matching that the gain
rests on is drawn. The M1 pair is a common-centroid quad with the IB units
beside it and the RS segments interdigitated between dummies. M6 and M14 of
both sides share one common-centroid array of units, with the Mc cascodes and
RL units interdigitated. The two halves of each shunt are interdigitated
between outp and outn, with the TG and its inverter at the shunt's centre.
The picture below shows the three blocks from left to right. It is made from
the built GDS by `make picture` (layout/layout_picture.py) and committed as
doc/layout.png.

![Drawn input stage, second stage and load matrix](doc/layout.png)

## 4 Use

Two commands are all the set-up on a fresh machine. Each installs numpy and
pytest where they are missing.

    make sim     # ac bench at tt for the eight codes and code -1, with a gain table
    make test    # pytest, the layout, then signoff run on each configuration in signoff/

`make BENCH` runs one bench at one corner (`make hd3 CORNER=ss_cold`), and
`CODE=0,7` limits it to some codes. `make model` runs the block testbenches
and the model at one corner. `make layout` builds the GDS, which every
simulation of the core needs, and `make crossings` runs the short benches at
the crossings of the ranges (sweeps/crossings.toml, outside CI). After a
run of the core's configuration, `make tables` prints the datasheet's
tables, and `make curves` draws its typical curves (outside CI, with
matplotlib, which the target installs).

The tools needed are ngspice, KLayout with its Python module ($PYTHON_EXE,
by default /opt/eda/bin/python3), Magic, Python 3 with numpy, GNU make, the
SKY130 PDK under $PDK_ROOT and `signoff`, the project's sign-off command. The
last line of `signoff run` is its verdict, and only SIGNOFF PASS is a
sign-off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

## 5 Documents

doc/datasheet.rst is the datasheet: pins, the gain and pin settings of every
code, the electrical characteristics with the source of each figure, typical
curves, the model with its parameters at each corner, and the layout.
doc/design_review.rst keeps the findings of the plan review with the rows
that cover them, and doc/design_notes.rst the design failures met and their
fixes, the runs at the crossings of the ranges and the changes made once the
blocks were drawn.
