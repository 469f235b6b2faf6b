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

The figures below come from the schematic netlists, simulated by
`signoff run signoff/bodpga.toml` at its five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot) with the benches under benches/. No block is drawn yet, so no
figure comes from an extracted layout, and the model of gain, bandwidth and
noise does not exist yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Gain error, every code | within 1.0 dB | -0.354 dB | ss_hot, code 4 | met |
| Gain error, 8 mismatch samples | within 1.0 dB | -0.390 dB | tt, code 4 | met |
| Bandwidth, 20 dB code, 2 pF | at least 8 MHz | 11.79 MHz | ss_hot | met |
| Input-referred noise at 2 MHz | at most 40 nV/rtHz | 30.6 nV/rtHz | ss_hot | met |
| HD3 at 0.6 Vpp, codes 0 and 7 | at most -40 dBc | -45.6 dBc | ss_hot, code 0 | met |
| Phase margin, gm-boost loops | at least 45 deg | 72.5 deg | ff_cold, 0.7 pF, code 4 | met |
| Phase margin, common-mode loop | at least 45 deg | 56.4 deg | ff_cold, 2 pF, code 0 | met |
| Power at tt | at most 1.5 mW | 1.084 mW | tt | met |
| Function from power-up at tt | within 1.0 dB | -0.238 dB | tt, code 0 | met |
| Function from power-up | within 1.0 dB | -0.330 dB | ss_hot, code 0 | met |
| Start-up of the output common mode | at most 10 us | 0.039 us | ss_cold | met |
| Model against transistors | within 0.3 dB | none | | pending |
| Bandwidth (stretch) | at least 12 MHz | 11.79 MHz | ss_hot | missed |
| Offset sigma (stretch) | at most 5 mV | 3.82 mV | tt, 20 samples | met |
| Gain error of code -1 (stretch) | within 1.0 dB | -0.300 dB | ss_hot | met |
| HD3 of code -1 (stretch) | at most -40 dBc | -37.9 dBc | ss_hot | missed |

The open items, with their reasons, are listed in signoff/pending.

## 3 Use

Two commands are all the set-up on a fresh machine. Each installs numpy and
pytest where they are missing.

    make sim     # ac bench at tt for the eight codes and code -1, with a gain table
    make test    # pytest, then signoff run signoff/bodpga.toml whole

`make BENCH` runs one bench at one corner (`make hd3 CORNER=ss_cold`).

The tools needed are ngspice, Python 3 with numpy, GNU make, the SKY130 PDK
under $PDK_ROOT and `signoff`, the project's sign-off command. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is a sign-off.
SIGNOFF OPEN means that every failure is listed in signoff/pending.

## 4 Documents

doc/design_review.rst keeps the findings of the plan review with the rows
that cover them, and doc/design_notes.rst the design failures met and their
fixes.
