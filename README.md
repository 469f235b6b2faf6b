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

The IP comes at two levels. bodpga is the specified core, one channel with
its bias. bodpga_iq is the matched I/Q pair, two channels on one shared bias,
whose rows of image rejection, crosstalk, power, offset and function are the
project's own. The pair cancels its own DC offset, so it can drive a
DC-coupled ADC. Each channel carries a trim current DAC and a comparator on
its outputs, and a controller in SystemVerilog calibrates every code of
both channels at power-up and applies the word of the code in use.

## 1 Block diagram

The core has seven blocks, one SPICE subcircuit each under design/.
design/bodpga_channel.spice joins the input stage, second stage, load matrix,
common-mode loop, trim DAC and comparator of one channel, and
design/bodpga.spice adds the bias block to one channel. The diagram shows
the signal path. The DAC sinks its current at the sources of the cascodes
in the second stage, and the comparator taps outp and outn.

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

The pair, design/bodpga_iq.spice, holds two channels and one bias block.
vbp, vbn and vref drive gates only, so the channels share them at no cost in
DC and see the same references. Both channels take the same gain pins, and
the controller, rtl/bodpga_dcoc.sv, drives them and each channel's trim
pins.

```
                            ibias (10 uA in)
                                  |
                          +---------------+
                          |  bodpga_bias  |
                          +---------------+
                            vbp  vbn  vref
                   +--------------+--------------+
                   v                             v
          +-----------------+           +-----------------+
 inp_i -->| bodpga_channel  |--> outp_i | bodpga_channel  |--> outp_q
 inn_i -->| I: input, output|--> outn_i | Q: input, output|--> outn_q
          | matrix, cmfb,   |           | matrix, cmfb,   |<-- inp_q
          | dac, cmp        |           | dac, cmp        |<-- inn_q
          +-----------------+           +-----------------+
            ^ dac_i   | cmp_i             ^ dac_q   | cmp_q
            |         v                   |         v
          +---------------------------------------------+
          | bodpga_dcoc: gain decode, search, word table |<-- clk rst_n
          +---------------------------------------------+<-- cal gain[3:0]
                degen, load[3:0], half, sense, strobe, ready
```

## 2 Results

### 2.1 The core

The figures below come from one run of `signoff run signoff/bodpga.toml` at
its five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) with the benches
under benches/. All seven leaves are simulated from their extracted layouts
(capacitance only), the trim DAC at word zero and the comparator's taps
open. The wiring between blocks is an estimate in
design/bodpga_channel.spice, since the top level is not drawn. The model
rows are judged on the figures of bodpga/model.py, whose parameters come
from the block testbenches under benches/blocks/ in the same run and at the
same corner.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Gain error, every code | within 1.0 dB | +0.268 dB | ff_cold, code 7 | met |
| Gain error, 8 mismatch samples | within 1.0 dB | -0.199 dB | tt, code 0 | met |
| Bandwidth, 20 dB code, 2 pF | at least 8 MHz | 12.37 MHz | ss_hot | met |
| Input-referred noise at 2 MHz | at most 40 nV/rtHz | 30.2 nV/rtHz | ss_hot | met |
| HD3 at 0.6 Vpp, codes 0 and 7 | at most -40 dBc | -45.8 dBc | ss_hot, code 0 | met |
| Phase margin, gm-boost loops | at least 45 deg | 72.3 deg | ff_cold, 0.7 pF, code 4 | met |
| Phase margin, common-mode loop | at least 45 deg | 59.4 deg | ff_cold, 2 pF, code 0 | met |
| Power at tt | at most 1.5 mW | 1.087 mW | tt | met |
| Function from power-up at tt | within 1.0 dB | -0.125 dB | tt, code 0 | met |
| Function from power-up | within 1.0 dB | +0.267 dB | ff_cold, code 7 | met |
| Start-up of the output common mode | at most 10 us | 0.399 us | ss_hot | met |
| Model against transistors, every code | within 0.3 dB | +0.006 dB | ss_cold | met |
| Model gain error, every code | within 1.0 dB | +0.267 dB | ff_cold | met |
| Model bandwidth, 20 dB code, 2 pF | at least 8 MHz | 12.33 MHz | ss_hot | met |
| Model input-referred noise | at most 40 nV/rtHz | 30.2 nV/rtHz | ss_hot | met |
| Bandwidth (stretch) | at least 12 MHz | 12.37 MHz | ss_hot | met |
| Offset sigma (stretch) | at most 5 mV | 3.66 mV | tt, 20 samples | met |
| Gain error of code -1 (stretch) | within 1.0 dB | -0.160 dB | ff_hot | met |
| HD3 of code -1 (stretch) | at most -40 dBc | -36.8 dBc | ss_cold | missed |

That run ends in SIGNOFF PASS, with both planted faults of this
configuration caught. The stretch row that is missed gates nothing and
stays listed in signoff/pending.

### 2.2 The I/Q pair

The figures below come from one run of `signoff run signoff/bodpga_iq.toml`
at the same five corners, with all seven leaves of both channels extracted
and the mismatch rows at 20 samples of fixed seeds. Image rejection comes
from the gain ratio g and phase difference phi of the two channels at
2 MHz, 10 log10((1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)). The
crosstalk bench feeds both channels through one supply line of 1 Ohm and
1 nH, and the channels also share the bias nets. The pair is not drawn, so
coupling through its layout and the substrate is not in these figures. The
function rows calibrate both channels from power-up with the controller
running in Icarus Verilog through ngspice's d_cosim, with +8 mV at I's
input and -5 mV at Q's.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Image rejection at 2 MHz, every code, 20 samples | at least 35 dB | 36.8 dB | ss_cold, code 3 | met |
| Sigma of the gain difference, 20 dB code | at most 0.08 dB | 0.074 dB | ss_cold | met |
| Crosstalk, 20 dB code | at most -50 dB | -144 dB | ss_hot | met |
| Crosstalk, 20 dB code, 20 samples | at most -50 dB | -98.6 dB | tt | met |
| Power of the pair at tt, trim words at full scale | at most 3.0 mW | 2.287 mW | tt | met |
| Calibrated function of both channels at tt | within 1.0 dB | -0.133 dB | tt, code 0 | met |
| Output offset after calibration at tt | within 10 mV | -0.99 mV | tt, Q, code 7 | met |
| Words against the trim search at tt | at most 1 step | 0 | tt | met |
| Calibration time at 16 MHz | at most 50 us | 33.8 us | tt | met |
| Image rejection (stretch) | at least 40 dB | 36.8 dB | ss_cold, code 3 | missed |

That run ends in SIGNOFF PASS, with its planted fault caught. The stretch
row is missed at codes 0 to 3, where the middle segment of RS, not yet
grown, adds to the gain difference. Section 4 of the design notes gives the
sensitivity run that set which devices were grown for this matching, and
the cause of the stretch miss.

### 2.3 Offset cancellation

At power-up the controller, rtl/bodpga_dcoc.sv, calibrates the nine codes
of both channels in 540 clocks, 33.75 us at 16 MHz. For each code it waits
16 clocks, then decides the sign and six magnitude bits of each channel's
trim word, most significant first, with a majority of three for the two
lowest bits, and makes one rounding decision with a half unit. The trim
DAC has a step of 0.75 uA and a range of 47 uA, which covers 4 sigma of the
offset at ff_cold and 3 mV at the input from the stage ahead. The table
gives the rows of the offset cancellation. The residual rows come from `make
trim` (signoff/bodpga_trim.toml, outside CI) with every leaf extracted, and
the block rows from the configurations of the DAC, the comparator and the
controller.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Residual output offset of the trim search, 20 samples, 4 corners | within 10 mV | -3.43 mV | ff_cold, Q, code 3 | met |
| Sigma of the untrimmed current's share of the trim range | at most 0.25, 4 sigma inside | 0.209 | ff_cold, I | met |
| Calibrated function of both channels, every corner | within 1.0 dB | -0.363 dB | ss_hot, code 7 | met |
| Output offset after calibration, every corner | within 10 mV | -1.67 mV | ss_cold, I, code 7 | met |
| Words against the trim search, every corner | at most 1 step | 1 step | ff_cold, I, code 7 | met |
| Trim DAC step | 0.675 to 0.825 uA | 0.706 uA | ss_hot | met |
| DNL at the major carry, sigma | at most 0.15 step | 0.095 step | tt, 20 samples | met |
| Comparator offset, sigma, latch included | at most 1 mV | 0.616 mV | tt, 20 samples | met |
| Comparator load on each output, sense open | at most 5 fF | 3.43 fF | ss_hot | met |
| Controller bench failures, 29 calibrations | 0 | 0 | | met |
| Unknown outputs from reset | 0 | 0 | | met |
| Worst setup and hold slack, ss and ff | at least 0 | 0.184 ns | ff, hold | met |

The model adds the term that the noiseless runs leave out. Its residual is
a sum of half a step, 3 sigma of the comparator and of the DAC's carry at
their rows' limits, and 3 sigma of the output noise at the decisions, an
estimate from .noise. The sum reaches 9.04 mV at ss_cold against 10 mV. The controller's placed and
routed block has 9654 um2 of standard cells and is not drawn beside the
analog.

### 2.4 Drawn blocks

Each leaf also has a configuration of its own, signoff/BLOCK.toml, which
runs both DRC decks (KLayout's and Magic's), LVS against the block's
schematic and its rows with that block extracted and the other leaves from
their schematics. The five blocks of the signal path are judged at tt,
ss_cold and ff_hot, and the DAC and comparator at their own benches and
corners. The table gives the result of `signoff run` on each, with the row
nearest its limit, where every one ended in SIGNOFF PASS.

| Block | Area (um2) | DRC | LVS | Row, block extracted | Worst figure |
|---|---|---|---|---|---|
| bodpga_input | 1935.5 | clean | match | gain error | -0.183 dB, ff_hot, code 4 |
| bodpga_output | 2499.6 | clean | match | gain error | -0.182 dB, ff_hot, code 4 |
| bodpga_matrix | 2715.8 | clean | match | gain error | -0.185 dB, ff_hot, code 4 |
| bodpga_cmfb | 2543.9 | clean | match | common-mode phase margin | 60.0 deg, tt, 2 pF, code 0 |
| bodpga_bias | 1859.6 | clean | match | function from power-up | -0.134 dB, ff_hot, code 0 |
| bodpga_dac | 2920.4 | clean | match | trim step | 0.795 uA, ff_cold |
| bodpga_cmp | 1137.4 | clean | match | comparator offset, sigma | 0.616 mV, tt, 20 samples |

### 2.5 Planted faults

Five planted faults, each a patch under tests/faults/ that signoff applies
to a copy of the project, must be caught in every run. The table lists them
with the check that caught them in the runs above.

| Patch | Slip | Caught by |
|---|---|---|
| cmfb_inputs_swapped.patch | OTA inputs of the common-mode loop swapped, in schematic and layout alike | startup row, signoff/bodpga.toml |
| m14n_drain_on_p_side.patch | M14n drains drawn onto the p side cascode | lvs, signoff/bodpga_output.toml |
| m14n_gate_on_p_side.patch | one M14n gate on a_p, in schematic and layout alike | model_gain_error row, signoff/bodpga.toml |
| iq_q_load_pins_crossed.patch | Q channel's load0 and load1 pins crossed in the pair | irr row, signoff/bodpga_iq.toml |
| dcoc_strobe_edge.patch | controller reads the decision on the edge that raises strobe | function_iq_offset_tt row, signoff/bodpga_trim.toml |

Three of them pass DRC and LVS, so only a figure can catch them. With the
load pins crossed, Q switches on its second shunt where I switches on its
first, and the image rejection falls below 35 dB at codes 2 and 6. With
the strobe's own edge, the controller reads each comparator before it has
decided, and the calibrated pair keeps an offset outside 10 mV.

The open items, with their reasons, are listed in signoff/pending. They
hold the two stretch rows missed, HD3 of code -1 and image rejection at
40 dB.

## 3 Layout

Each leaf is drawn by its own script, layout/BLOCK.py, with klayout.db from
the kit's layer table, over layout/units.py, which holds the unit devices
that every block uses (MOS unit, res_high_po unit, MIM capacitor, taps and
vias). Each writes one top cell named as its subcircuit to build/gds/. The
matching that the gain rests on is drawn. The M1 pair is a common-centroid
quad with the IB units beside it, and the 4 x 4 units of each outer RS
segment are interleaved with the other side's about a common centre, with
dummies. M6 and M14 of both sides share one common-centroid array of units,
with the Mc cascodes beside it, and the RL strings of both sides fill two
rows turned about the centre. The two halves of each shunt are
interdigitated between outp and outn, with the TG and its inverter at the
shunt's centre. The common-mode loop has its Rcm units of both sides
interdigitated with dummies, its OTA pair drawn ABBA and the MIM capacitor
beside the OTA. The bias block has its mirror units drawn ABBA and the two
halves of the vref divider interdigitated with dummies, so vref is a ratio
of units. The trim DAC's 63 unit sinks and its half unit fill one array in
which every binary group of two units or more shares the array's centre,
with dummy units at the row ends. The comparator's input pair is drawn
interdigitated with dummies and its two hold capacitors side by side. The
picture below shows the seven blocks with a 20 um scale bar.
It is made from the built GDS by `make picture` (layout/layout_picture.py)
and committed as doc/layout.png.

![Drawn leaves of the core, each named under it](doc/layout.png)

## 4 Use

Two commands are all the set-up on a fresh machine. Each installs numpy,
pytest and matplotlib where they are missing.

    make sim     # ac bench at tt for the eight codes and code -1, with a gain table
    make test    # pytest, the layout, then signoff run on each configuration in signoff/

`make BENCH` runs one bench at one corner (`make hd3 CORNER=ss_cold`), and
`CODE=0,7` limits it to some codes. `make model` runs the block testbenches
and the model at one corner. `make layout` builds the GDS, which every
simulation of the core needs, and `make crossings` runs the short benches at
the crossings of the ranges (sweeps/crossings.toml, outside CI). After a
run of the core's configuration, `make tables` prints the datasheet's
tables, and `make curves` draws its typical curves (outside CI). After a run of the pair's
configuration, `make irr-plot` draws its image rejection over the samples
and prints the worst sample of each code. `make sensitivity` runs the pair's
gain difference with mismatch in one group of devices at a time
(sweeps/sensitivity.toml, outside CI). `make trim` runs the trim search
and the calibrating function run at their corners and samples
(signoff/bodpga_trim.toml, outside CI, about an hour of processor time),
and `make offset-plot` then draws the residual offsets over the samples.
`make cosim` compiles the controller for ngspice's d_cosim, which the pair's
function bench needs, `make logic` runs the controller's bench and reset
test in Icarus, and `make flow` its stock OpenROAD flow.

The tools needed are ngspice with its d_cosim code model, KLayout with its
Python module ($PYTHON_EXE, by default /opt/eda/bin/python3), Magic, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python
3 with numpy and matplotlib, GNU make, the SKY130 PDK under $PDK_ROOT and `signoff`, the
project's sign-off command. The
last line of `signoff run` is its verdict, and only SIGNOFF PASS is a
sign-off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

## 5 Documents

doc/datasheet.rst is the datasheet: pins, the gain and pin settings of every
code, the electrical characteristics with the source of each figure, typical
curves, the model with its parameters at each corner, the layout, the I/Q
pair and its offset cancellation. doc/design_review.rst keeps the findings
of the plan reviews with the rows that cover them, and doc/design_notes.rst
the design failures met and their fixes, the runs at the crossings of the
ranges, the changes made once the blocks were drawn, the matching of the
pair and the first runs of the offset trim.
