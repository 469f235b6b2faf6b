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
whose rows of image rejection, crosstalk, power and offset are the
project's own, and whose calibrated function from power-up is a locked row
at every corner. The pair cancels its own DC offset, so it can drive a
DC-coupled ADC. Each channel carries a trim current DAC and a comparator on
its outputs, and a controller in SystemVerilog calibrates every code of
both channels at power-up, recalibrates the code in use on request between
packets, and applies the word of the code in use.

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
          +---------------------------------------------+<-- cal recal gain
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
| Gain error, 8 mismatch samples | within 1.0 dB | -0.206 dB | tt, code 0 | met |
| Bandwidth, 20 dB code, 2 pF | at least 8 MHz | 12.37 MHz | ss_hot | met |
| Input-referred noise at 2 MHz | at most 40 nV/rtHz | 30.2 nV/rtHz | ss_hot | met |
| HD3 at 0.6 Vpp, codes 0 and 7 | at most -40 dBc | -46.0 dBc | ss_hot, code 0 | met |
| Phase margin, gm-boost loops | at least 45 deg | 72.3 deg | ff_cold, 0.7 pF, code 4 | met |
| Phase margin, common-mode loop | at least 45 deg | 59.5 deg | ff_cold, 2 pF, code 0 | met |
| Power at tt | at most 1.5 mW | 1.178 mW | tt | met |
| Function from power-up at tt | within 1.0 dB | -0.125 dB | tt, code 0 | met |
| Function from power-up | within 1.0 dB | +0.267 dB | ff_cold, code 7 | met |
| Start-up of the output common mode | at most 10 us | 0.212 us | ss_cold | met |
| Model against transistors, every code | within 0.3 dB | +0.006 dB | ss_cold | met |
| Model gain error, every code | within 1.0 dB | +0.267 dB | ff_cold | met |
| Model bandwidth, 20 dB code, 2 pF | at least 8 MHz | 12.33 MHz | ss_hot | met |
| Model input-referred noise | at most 40 nV/rtHz | 30.2 nV/rtHz | ss_hot | met |
| Bandwidth (stretch) | at least 12 MHz | 12.37 MHz | ss_hot | met |
| Offset sigma (stretch) | at most 5 mV | 3.68 mV | tt, 20 samples | met |
| Gain error of code -1 (stretch) | within 1.0 dB | -0.160 dB | ff_hot | met |
| HD3 of code -1 (stretch) | at most -40 dBc | -37.2 dBc | ss_cold | missed |
| Trim range, share of full scale | at most 0.25 | 0.210 | ff_cold, 20 samples | met |

That run ends in SIGNOFF PASS, with both planted faults of this
configuration caught. The stretch row that is missed gates nothing and
stays listed in signoff/pending.

### 2.2 The I/Q pair

The figures below come from one run of `signoff run signoff/bodpga_iq.toml`
at the same five corners, with all seven leaves of both channels extracted
and the mismatch rows at fixed seeds. Image rejection comes from the gain
ratio g and phase difference phi of the two channels at 2 MHz,
10 log10((1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)). The crosstalk
bench feeds both channels through one supply line of 1 Ohm and 1 nH, and
the channels also share the bias nets. The pair is not drawn as one macro,
so coupling through its layout and the substrate is not in these figures.
The configuration includes the pair's locked limits and lists the seven
drawn leaves as its cells, each passing DRC and LVS there, until the pair
is drawn as one macro.
The function rows power the pair up, raise cal at the start-up limit of
10 us and calibrate both channels with the controller running in Icarus
Verilog through ngspice's d_cosim at 32 MHz, with +8 mV at I's input and
-5 mV at Q's. A 2 MHz tone then runs at codes 0 and 7. The recalibration
rows start from the settled pair and recalibrate code 7 and then code 0
with the same input offsets. A step is the output change of one DAC unit
at the final word of the trim search for the same code, corner and case.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Image rejection, 20 samples, every code | at least 35 dB | 41.35 dB | ss_cold, code 6, sample 15 | met |
| Image rejection (stretch) | at least 40 dB | 41.35 dB | ss_cold, code 6, sample 15 | met |
| Image rejection without mismatch, every code | at least 35 dB | 120.0 dB | every corner and code | met |
| Gain difference sigma, 20 dB code | at most 0.08 dB | 0.064 dB | ss_cold, 20 samples | met |
| Crosstalk I to Q, 20 dB code | at most -50 dB | -156.2 dB | ss_hot | met |
| Crosstalk I to Q, 20 samples | at most -50 dB | -103.4 dB | tt, sample 2 | met |
| Power of the pair, DAC at full scale | at most 3 mW | 2.299 mW | tt | met |
| Start-up of the pair | at most 10 us | 1.241 us | ss_hot | met |
| Calibrated function at tt (locked) | within 1 dB | -0.132 dB | tt, code 0 | met |
| Calibrated function (locked) | within 1 dB | -0.361 dB | ss_hot, code 7 | met |
| Residual offset after calibration | within 10 mV | -1.64 mV | ss_cold, code 7 | met |
| Residual offset in steps | within 0.6 step | -0.53 step | ss_cold, code 0 | met |
| Words against the trim search | at most 1 step | 1 step | ff_cold, I, code 7 | met |
| Calibration time at 32 MHz | at most 20 us | 16.95 us | tt | met |
| Recalibration time at 32 MHz | at most 2 us | 1.955 us | every corner | met |
| Residual offset after recalibration | within 10 mV | +1.69 mV | ff_cold, code 7 | met |
| Residual after recalibration in steps | within 0.6 step | +0.52 step | ff_cold, code 7 | met |

That run ends in SIGNOFF PASS, with its two planted faults caught. Each
co-simulated run counts the time reversals that the Icarus shim reports
when ngspice rejects a step after a digital event, and replays the
controller in Icarus alone on the decisions read from the run. Every
replay matched its run at every clock (1155 clocks in each calibration and 192 in each recalibration, with 12 to 22 reversals a calibration). Section 6 of the design
notes gives the cause and the check.

### 2.3 Offset cancellation

At power-up the controller, rtl/bodpga_dcoc.sv, calibrates the nine codes
of both channels in 543 clocks from the edge of cal to ready, 16.97 us at
32 MHz. For each code it waits 16 clocks, then decides the sign and six
magnitude bits of each channel's trim word, most significant first, with
a majority of three for the two lowest bits, and makes one rounding
decision with a half unit. A request on recal recalibrates the code on
gain alone in 63 clocks, 1.97 us. rst_n is released, and cal, recal and
gain are taken, through two flip-flops, and a gain value is taken only when
two successive samples agree. The trim DAC has a step of 0.75 uA and a
range of 47 uA, which covers 4 sigma of the offset at ff_cold and 3 mV at
the input from the stage ahead. Every unit draws its current at any word,
into the sum or into a held dump node, so a word change does not kick the
shared vbn. The table gives the rows of the offset cancellation that are
not in section 2.2, from the configurations named in each row, every leaf
extracted.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Trim search residual, 4 samples (bodpga_iq) | within 10 mV | -2.90 mV | ss_hot, sample 4 | met |
| Output error at the major carry (bodpga_iq) | within 0.1 step | -0.081 step | ss_hot | met |
| Trim range, share of full scale (bodpga) | at most 0.25 | 0.210 | ff_cold, 20 samples | met |
| DAC step (bodpga_dac) | 0.675 to 0.825 uA | 0.706 to 0.795 uA | ss_hot, ff_cold | met |
| Half unit (bodpga_dac) | 0.45 to 0.55 step | 0.473 step | ff_hot | met |
| DNL sigma at the major carry (bodpga_dac) | at most 0.15 step | 0.124 step | tt, 20 samples | met |
| Leak with every bit low (bodpga_dac) | at most 2 nA | 0.048 nA | ff_hot | met |
| Comparator offset sigma (bodpga_cmp) | at most 1 mV | 0.629 mV | ss_hot, 20 samples | met |
| Comparator decision time (bodpga_cmp) | at most 10 ns | 5.30 ns | ss_cold | met |
| Failed checks of the controller's bench (bodpga_dcoc) | 0 | 0 | 21 calibrations, 50 recalibrations | met |
| Calibration clocks (bodpga_dcoc) | at most 640 | 543 | | met |
| Recalibration clocks (bodpga_dcoc) | at most 64 | 63 | | met |
| Clocks from gain to code and word (bodpga_dcoc) | at most 5 | 5 | | met |
| Setup slack at 32 MHz (bodpga_dcoc) | at least 0 ns | 4.847 ns | ss, 100 C, 1.60 V | met |
| Hold slack at 32 MHz (bodpga_dcoc) | at least 0 ns | 0.193 ns | ff, -40 C, 1.95 V | met |

The model adds the term that the noiseless runs leave out. Its residual is
a sum of half a step, 3 sigma of the comparator and of the DAC's carry at
their rows' limits, and 3 sigma of the output noise at the decisions, an
estimate from .noise with the majority of three and flicker noise taken as
section 9.6 of the datasheet gives. The sum reaches 9.71 mV at ss_cold against
10 mV. The controller's placed and routed block has 12762 um2 of
standard cells and is not drawn beside the analog.

`make trim` runs the trim search over 20 samples at tt, ss_cold, ss_hot and
ff_cold and the calibrating run on 3 samples at tt and ss_hot
(sweeps/trim.toml, outside CI). Its run gave the figures below.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Trim search residual, every code and channel | within 10 mV | -3.54 mV | ss_cold, Q, code 7, sample 11 | met |
| Trim range of I, share sigma | at most 0.25 | 0.209 | ff_cold, 20 samples | met |
| Trim range of Q, share sigma | at most 0.25 | 0.167 | ff_cold, 20 samples | met |
| Calibrated function, 3 samples | within 1 dB | -0.454 dB | ss_hot, sample 2 | met |
| Residual after calibration, 3 samples | within 10 mV | +2.73 mV | ss_hot, sample 3 | met |
| Words against the trim search, 3 samples | at most 1 step | 1 step | sample 2 at tt and ss_hot | met |

That run ended in SIGNOFF PASS after 57.0 minutes of wall time and 408
minutes of processor time on 8 cores. Its six calibrating runs counted 15
to 50 time reversals each, and every replay matched its run at all 1155
clocks.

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
| bodpga_cmfb | 2543.9 | clean | match | common-mode phase margin | 60.4 deg, tt, 2 pF, code 0 |
| bodpga_bias | 1859.6 | clean | match | function from power-up | -0.134 dB, ff_hot, code 0 |
| bodpga_dac | 6964.0 | clean | match | trim step | 0.795 uA, ff_cold |
| bodpga_cmp | 1137.4 | clean | match | comparator offset, sigma | 0.629 mV, ss_hot, 20 samples |

### 2.5 Planted faults

Six planted faults, each a patch under tests/faults/ that signoff applies
to a copy of the project, must be caught in every run. The table lists them
with the check that caught them in the runs above.

| Patch | Slip | Caught by |
|---|---|---|
| cmfb_inputs_swapped.patch | OTA inputs of the common-mode loop swapped, in schematic and layout alike | startup row, signoff/bodpga.toml |
| m14n_drain_on_p_side.patch | M14n drains drawn onto the p side cascode | lvs, signoff/bodpga_output.toml |
| m14n_gate_on_p_side.patch | one M14n gate on a_p, in schematic and layout alike | model_gain_error row, signoff/bodpga.toml |
| iq_q_load_pins_crossed.patch | Q channel's load0 and load1 pins crossed in the pair | irr_nominal row, signoff/bodpga_iq.toml |
| dcoc_strobe_edge.patch | controller reads the decision on the edge that raises strobe | recal_steps_tt row, signoff/bodpga_iq.toml |
| dcoc_round_wrap.patch | rounding step wraps the full-scale word to zero | logic_failures row, signoff/bodpga_dcoc.toml |

Three of them pass DRC and LVS and two are in the logic, so only a figure
can catch those five. With the load pins crossed, Q switches on its second shunt
where I switches on its first, and the image rejection of the pair without
mismatch falls to 27.6 dB at ff_cold, code 6. With the strobe's own edge, the
controller reads each comparator before it has decided, and the
recalibrated pair keeps an offset of up to 27 steps at tt. With the rounding step
wrapping, the controller's own bench sees a word of zero where full scale
was due, and 1925 of its checks fail.

The open items, with their reasons, are listed in signoff/pending. They
hold the stretch row of HD3 at code -1, missed, the pair's macro, not yet
drawn, and CI's wall and processor times, above their aims.

### 2.6 Continuous integration

`make test` runs pytest, builds the layouts and the co-simulated controller,
and runs `signoff run` on every configuration in signoff/ one after another,
each printing its wall and processor time. The table gives the times of
the run of .ci/run on a clean clone with an empty HOME, on this machine of
8 cores.

| Configuration | Wall time (min) | Processor time (min) |
|---|---|---|
| signoff/bodpga.toml | 6.2 | 36.8 |
| signoff/bodpga_bias.toml | 0.3 | 1.6 |
| signoff/bodpga_cmfb.toml | 0.4 | 2.8 |
| signoff/bodpga_cmp.toml | 3.4 | 25.9 |
| signoff/bodpga_dac.toml | 0.3 | 1.7 |
| signoff/bodpga_dcoc.toml | 4.0 | 5.8 |
| signoff/bodpga_input.toml | 0.1 | 0.8 |
| signoff/bodpga_iq.toml | 30.6 | 195.1 |
| signoff/bodpga_matrix.toml | 0.1 | 0.8 |
| signoff/bodpga_output.toml | 0.2 | 1.0 |
| make test, pytest and layout included | 45.8 | 272.4 |

Every configuration ended in SIGNOFF PASS and every planted fault was
caught. .ci/run took 45.9 minutes of wall time in all, against its aim of
30 minutes, and make test 272 minutes of processor time, against the aim of
about 200 for a machine with fewer cores. The run before it, on the same
benches before the runners split ngspice's output from its messages, gave
the same figures in 39.8 and 231 minutes, so the times on this machine vary
by about a sixth between runs. The pair's configuration takes 70% of the
processor time. Within it the calibrating run at five corners takes about
94 minutes of processor time, the recalibration 29, the trim search on its
8 samples 31 and the image rejection on its 360 runs 29, and the
calibrating run at ss_cold alone takes 20.5 minutes of wall time. Both
times stay open in signoff/pending.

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
(sweeps/trim.toml, outside CI, 57 minutes on 8 cores, 408 minutes of processor time), and `make offset-plot` then
draws the residual offsets over the samples.
`make cosim` compiles the controller for ngspice's d_cosim, which the pair's
function bench needs, `make logic` runs the controller's bench and reset
test in Icarus, and `make flow` its stock OpenROAD flow.

The tools needed are ngspice with its d_cosim code model, KLayout with its
Python module ($PYTHON_EXE, by default /opt/eda/bin/python3), Magic, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python
3 with numpy and matplotlib, GNU make, GNU time (/usr/bin/time), the SKY130
PDK under $PDK_ROOT and `signoff`, the project's sign-off command. The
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
