..  ----------------------------------------------------------------------------
..  design_notes.rst : design failures met and how they were mended
..  ----------------------------------------------------------------------------

bodpga design notes
===================

1 Failures and fixes
--------------------

Each entry names a failure met while the first cut was simulated on the
schematic, its cause and the fix now in the netlists.

1.1 OTA starved at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.62 V, -40 C the operating point put pgate at 0.33 V and the OTA
tail node at 0.08 V, with the tail device in triode. The pMOS output sources
(two 10/1 lvt units per side) needed 0.98 V of VSG to carry about 95 uA, and
the OTA pair at 2.5 uA/sq needed a high VGS from the 0.81 V reference. The
output sources became four 10/0.5 lvt units per side, the OTA pair 16/1 and
the nMOS bias units 16/2. pgate then rests at 0.43 V and the tail at 0.11 V
at ss_cold, and at 0.87 V and 0.24 V at tt.

1.2 Flicker noise of M6
~~~~~~~~~~~~~~~~~~~~~~~

With M6 and M14 units of 6/0.5 the input-referred noise at 2 MHz was
35 nV/rtHz at tt, against the specification's 40. The .noise contributions
showed M6 in the lead, mostly its flicker noise, because M6's noise current
is copied to the output like the signal. The units became 12/1, at the same
current density, which brought the figure to 26.5 nV/rtHz. The larger gate
area still leaves the gm-boost loops above 74 degrees of margin at tt and
ss_cold.

1.3 Degeneration step short of 10 dB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a middle segment of 4 1/3 units the step between codes 7 and 3 was
9.79 dB at tt. The switch resistance and the finite boosted
transconductance both add to the low value of RS, so the ratio of the two
values falls short of the resistor ratio. The middle segment became
4 1/2 units.

1.4 Gain centring
~~~~~~~~~~~~~~~~~

With ten units in each Rcm leg the gain errors at tt lay between -0.32 and
-0.10 dB, and the output sources' finite resistance pulled every code the
same way. Rcm became twelve units per side, which raises RL,eff by about 3%
and centres the errors over the five corners.

1.5 Transmission gates near threshold at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.62 V, -40 C the TG nodes sit at 0.81 V, where body effect puts the
nMOS threshold near 0.91 V and the pMOS is off. The nMOS alone sets the
on-resistance there, about 100 kOhm um against 7.3 kOhm um at tt, so the
TGs of the first three shunts needed 64 to 116 um of nMOS to stay at 5% of
their shunt. The off TGs add about 0.28 pF to each output at code 7. The
fourth shunt's TG serves only the 0 dB extension and was kept at 56 um,
12.6% of its shunt at ss_cold. Because the on-resistance rises steeply with
the common mode there, the common-mode loop must hold the outputs at vdd/2.
Section 3.4 later replaced these nMOS by lvt devices of a sixth of the
width, once the extracted layout showed what the off TGs cost.

2 Crossings of the ranges
-------------------------

Before the corners were taken as closed, the short benches (ac, bandwidth,
hd3, stability and startup, with every code and load that the binding rows
use) ran at four crossings of the specified ranges, with `make crossings`
(`signoff run sweeps/crossings.toml`). That configuration holds the
specification's limits for those rows and is not part of CI.

The first run, on the schematic before any block was drawn, met every row at
every crossing. Its worst figures were a gain error of -0.357 dB (ff,
1.62 V, 85 C, code 4) and a bandwidth of 11.86 MHz (ff, 1.98 V, 85 C, res
and cap high). The run was repeated with the input stage, second stage and
load matrix extracted, and again on the present design, with all five
leaves simulated from their extracted layouts (capacitance only) after the
growth of section 4. The table lists the worst figure of each row at each
crossing in the last run.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Crossing
     - Gain error (dB)
     - Bandwidth (MHz)
     - HD3 (dBc)
     - pm_boost (deg)
     - pm_cm (deg)
     - Start-up (us)
   * - ss, 1.98 V, -40 C, res and cap high
     - -0.172 (code 0)
     - 12.82
     - -45.3 (code 0)
     - 74.2
     - 59.6
     - 0.026
   * - ff, 1.62 V, 85 C, res and cap low
     - -0.223 (code 4)
     - 16.13
     - -50.9 (code 0)
     - 74.7
     - 61.6
     - 0.001
   * - ss, 1.62 V, -40 C, res and cap low
     - +0.137 (code 3)
     - 17.16
     - -45.4 (code 0)
     - 73.0
     - 60.2
     - 0.000
   * - ff, 1.98 V, 85 C, res and cap high
     - -0.202 (code 0)
     - 12.07
     - -52.8 (code 0)
     - 75.5
     - 61.3
     - 0.048

Every row is met at every crossing in all three runs, so no block needed mending
and no case was added to a configuration that CI runs. A start-up of
0.000 us means that the output common mode was already within 20 mV of vref
when the supply ramp ended. The phase margins are the worst over the eight
codes and both loads. The lowest common-mode margin is at the slow, cold,
high-supply crossing, where the loop gain is highest, as the plan expected.

3 Drawn blocks
--------------

Each entry names a failure met while the leaves were drawn by the scripts
under layout/ and the core was simulated with them extracted, its cause and
the fix now in the scripts and netlists.

3.1 Unit origins off the grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Unit origins computed from pitches and finger counts fell off the 5 nm
grid, which DRC rejects. Unit origins are now chosen on that grid, and every
coordinate is snapped to it where it is drawn.

3.2 Implant gaps between units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each MOS unit drew its own nsdm, psdm or lvtn box, and neighbouring units
left gaps between the boxes narrower than the 0.38 um implant spacing. The
implants are now drawn once over each row of units.

3.3 Fingers in another model W bin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The IB sources were first drawn as two 4 um fingers per 10 uA unit, while
the bias reference that sets vbp was one 8 um finger. The two widths fall in
different W bins of the pfet_01v8_lvt model, so IB moved away from its
design value, and the gain at ss_hot with the blocks extracted fell by 0.3
to 0.47 dB (code 7 at -0.68 dB) in `signoff sim signoff/bodpga.toml ac
--corner ss_hot`. The reference and the IB units are now the same two 4 um
fingers in the schematic and the layout, and the worst ss_hot error came
back to -0.36 dB. For the same reason M1 was redrawn from 6.25 um fingers to
single 12.5 um fingers, the bin of the Mc cascodes it must track.

3.4 Off-TG load on the extracted outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the three blocks extracted, the bandwidth at ss_hot was 10.74 MHz
against 11.79 MHz on the schematic and the 12 MHz stretch row. Deleting
groups of extracted capacitors from the netlist of that run pointed at the
load matrix. Without the coupling between the two nodes of each TG, 15 to
28 fF, the bandwidth rose to 11.53 MHz, and without any wiring capacitance
of the matrix to 12.35 MHz. An off TG's two nodes swing in antiphase, so
that coupling counts twice behind each half shunt. It came from met1 drawn
along every source and drain strip of the many narrow TG fingers.

Three changes were recorded against the stretch row.

.. list-table::
   :header-rows: 1
   :widths: 10 60 15

   * - Attempt
     - Change
     - Bandwidth at ss_hot (MHz)
   * - 0
     - Blocks as first drawn, TGs of nfet_01v8 at l = 0.15 and 56 to 116 um
     - 10.74
   * - 1
     - TG strips kept in li, with met1 only at each via to the TG buses,
       which brought the TG coupling to 7.5 to 12.7 fF
     - 11.18
   * - 2
     - TG nMOS as nfet_01v8_lvt at l = 0.35 and 8.5 to 20 um, a sixth of
       the former width, with pMOS of 1.2 um per finger
     - 12.47

At ss_cold the regular nMOS sat near threshold with its body effect, which
was what forced its width. The lvt device keeps its overdrive there, so an
operating-point run of one gate alone at each corner (not kept in the
project) sized it for the same on-resistance at ss_cold, about 5.5% of its
shunt, at a sixth of the width. The on-resistance also spreads less over the
corners, and the fourth shunt's gate now sits at the same 5.5% instead of
12.6%. In the whole run of `signoff run signoff/bodpga.toml` with the blocks
extracted, the gain errors lie between -0.244 and +0.269 dB at the five
corners, the 0 dB extension code between -0.160 and -0.076 dB, and the
bandwidth is 12.47 MHz at ss_hot, which meets the stretch row.

3.5 Switch declared in another W bin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The degeneration switch MS was declared as one 20 um device and drawn as
four 5 um fingers. 5 um falls in another W bin of nfet_01v8 than 20 um, so
the schematic and the extracted runs used different model parameters for
the same switch. The schematic now declares the four fingers that are drawn.

3.6 Implant gap in the bias block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of the bias block left 0.05 um between the psdm of the
p-tap column beside the vref divider and the psdm of the mirror's p-tap row,
which KLayout's deck flags as psdm.1. One psdm box now fills the gap.

3.7 Probes lost with the channel level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the core became one channel and the bias, the hd3 bench still probed
node A and node S as xdut.a_p and xdut.s_p, which now lie inside the
channel. Every hd3 run of the first whole run failed on the missing
vectors, and signoff failed the row. The bench probes xdut.xchannel.a_p and
the like.

4 Matching of the pair
----------------------

4.1 Sensitivity run
~~~~~~~~~~~~~~~~~~~

The gain difference between the I and Q channels sets the pair's image
rejection. `make sensitivity` runs sweeps/sensitivity.py through
`signoff sim sweeps/sensitivity.toml sensitivity --corner tt,ss_cold`, on
the schematics with 20 mismatch samples of fixed seeds. For each group of
devices it turns mismatch off in every other kit device of both channels,
runs the pair's AC at 2 MHz, and prints the gain and phase differences. The
shared bias block drives both channels alike and is left out. The table
gives the sigma of the gain difference in dB for the groups as first sized.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Group
     - tt, code 0
     - tt, code 7
     - ss_cold, code 0
     - ss_cold, code 7
   * - every device
     - 0.083
     - 0.177
     - 0.094
     - 0.181
   * - RS units
     - 0.060
     - 0.134
     - 0.061
     - 0.136
   * - M6:M14 array
     - 0.042
     - 0.042
     - 0.048
     - 0.049
   * - RL units
     - 0.020
     - 0.047
     - 0.019
     - 0.047
   * - load shunts
     - 0.014
     - 0.000
     - 0.013
     - 0.000
   * - OTA of the common-mode loop
     - 0.005
     - 0.004
     - 0.028
     - 0.008
   * - Rcm units
     - 0.004
     - 0.010
     - 0.004
     - 0.010

Every other group (M1, IB, the switch, Mc, the output sources, the TGs)
stays below 0.008 dB. At the 20 dB code the degeneration switch shorts the
middle segment, so RS is the two outer segments alone, one unit each, and
their mismatch sets most of the difference.

4.2 Growth of RS and RL
~~~~~~~~~~~~~~~~~~~~~~~

Each outer RS segment became 4 x 4 units of the same size in series and
parallel, the same resistance with a quarter of the sigma. RL became two
parallel strings of nine units per side in place of four units and a
parallel pair, the same 4 1/2 units with about half the sigma. The unit
stays w = 1, l = 3.6, so every gain still rests on ratios of one resistor.
Both blocks were redrawn by their scripts, with the RS units of both sides
interleaved about a common centre in two rows and the RL strings of both
sides in two rows turned about the centre, and both blocks' configurations
passed again. The same run after the growth gave these figures.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Group
     - tt, code 0
     - tt, code 7
     - ss_cold, code 0
     - ss_cold, code 7
   * - every device
     - 0.069
     - 0.056
     - 0.076
     - 0.064
   * - RS units
     - 0.063
     - 0.021
     - 0.064
     - 0.021
   * - M6:M14 array
     - 0.057
     - 0.058
     - 0.066
     - 0.067
   * - RL units
     - 0.008
     - 0.020
     - 0.008
     - 0.020
   * - load shunts
     - 0.014
     - 0.000
     - 0.014
     - 0.000
   * - OTA of the common-mode loop
     - 0.004
     - 0.004
     - 0.028
     - 0.008
   * - Rcm units
     - 0.003
     - 0.008
     - 0.004
     - 0.008

The M6:M14 array was not changed, yet its figure moved from 0.042 to
0.057 dB at tt. The new resistors change the order of the devices in the
netlist and with it each device's draw, so the move is the spread of a
sigma taken from 20 samples, whose standard error is about 16%. At code 0 the middle segment of RS
still leads with the array. The M6:M14 array is now the largest group at the
20 dB code and is the one to grow if more margin is needed.

4.3 The pair extracted
~~~~~~~~~~~~~~~~~~~~~~

In `signoff run signoff/bodpga_iq.toml`, with every leaf of both channels
extracted, the sigma of the gain difference at the 20 dB code is 0.071 dB
at tt and 0.079 dB at ss_cold, against 0.056 and 0.064 dB on the schematic.
The worst image rejection of the 320 samples is 40.3 dB, at ss_cold and
code 3, against the 35 dB row and the 40 dB stretch row. The redraw moved
the core's offset sigma at tt from 2.68 to 3.67 mV in the extracted run.
The schematic of the design before the growth gives 3.62 mV with the same
seeds, so the earlier figure was a low draw of 20 samples and not a
property of the old drawing. The trim range of the offset cancellation is
to be set from the larger figure.


4.4 Image rejection at the degenerated codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trim DAC and the comparator attached, every device of the pair
takes a new draw from the same seeds. In that run of `signoff run
signoff/bodpga_iq.toml`, with all seven leaves of both channels extracted,
the sigma of the gain difference at the 20 dB code is 0.061 dB at tt and
0.074 dB at ss_cold. At codes 0 to 3, where degen shorts no segment and
the middle segment of RS is in the path, it is 0.090 to 0.093 dB at tt and
0.099 to 0.103 dB at ss_cold. Sample 18 differs by 0.25 dB at code 3 and
ss_cold, which gives the worst image rejection, 36.8 dB. The 35 dB row
holds in every sample, and the 40 dB stretch row misses in 14 of the 320
values, all in samples 13 and 18.

The sensitivity run of section 4.1 judged the growth at the 20 dB code,
where RS is the two grown outer segments alone. The middle segment is
still four units and a parallel pair, and with the M6:M14 array it leads
the difference at code 0. Growing it as RL was grown, two parallel strings
of nine units a side, is the next step for the stretch row, which stays
listed in signoff/pending until then.

5 Offset trim
-------------

Each entry names a failure met while the trim DAC, the comparator, the
controller and their benches were first run, its cause and the fix.

5.1 Comparator gates closed during the decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first comparator kept its transmission gates closed while it decided.
The tail's fall then kicked the input pair's gates through the gates'
mismatched on-resistance, and a scratch ngspice run of the comparator alone
over 12 samples gave an offset sigma near 30 mV. The gates now open within
two gate delays of the clock's rise, ahead of the tail at four, so the pair
decides on the charge it holds on two matched MIM capacitors. The
comparator's offset row then gave 0.54 mV at tt over 20 samples.

5.2 Input pair six times the estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

About 10 um2 of gate per device, the first estimate, gives the pair alone
1.5 mV of offset sigma with the kit's 3.36 mV um for nfet_01v8. The pair is
eight fingers of 16/0.5 a side, 64 um2, for 0.59 mV from the pair. With the
gates open while the comparator decides, the pair's capacitance stays off
the outputs, and the comparator adds about 2 fF to each output with sense
low.

5.3 Decision held by the SR latch's load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the NAND SR latch on the latch nodes, a NAND input's capacitance
followed the stored state and favoured the last decision by more than
1 mV, so out stayed high with -1 mV at the input at tt. Two inverters on
each side now keep that load off the latch nodes.

5.4 DAC dummies on vbn
~~~~~~~~~~~~~~~~~~~~~~

The drawn DAC has 19 dummy units at the row ends with their gates on vbn.
signoff's lvs drops a dummy only when its gate, drain and source share one
net, so the schematic declares them. They raise the DAC's load on vbn to
about 9 pF a channel. The bias filter's corner falls below 2 MHz, which
slows vbn at power-up and also during a search: in the first cut a unit
switched off at its drain fell into triode, and turning units on drew gate
charge from vbn, so a trial moved every unit's current for several time
constants of vbn. The second cut keeps every unit saturated (5.10), and the
carry bench of the pair reads the error at the strobe.

5.5 Inner probe lost in the extracted DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC bench read the headroom of one unit from @m.xdac.xu5_0 and its
drain node. An extracted netlist renumbers its devices, so ngspice stopped
on the missing device and voided every run. The bench now lowers d_p by
100 mV at full scale and prints the current lost, headroom_loss_pct.

5.6 Trim search starting from zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator runs of the trim search are short transients from the
operating point. They took the time-zero values of the fixture's ramped
sources, so every run started with the common mode and the bias current at
zero and the comparators never decided within 100 ns. The pair's sources
now take a parameter settled that starts them at their levels, and the
search drives the code pins from sources of its own.

5.7 Operating points after each alter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice starts every operating point afresh, and the pair needs dynamic
gmin stepping each time. alterparam with reset reparses the netlist and
took 2.1 s an operating point on the extracted pair. The search now alters
the pin sources in place and solves with KLU, about 0.65 s an operating
point, and brackets each comparator's offset around the input that nulls
the output, so ten bisection steps reach 0.02 mV at the output. One search
of both channels takes about 90 s, and its 80 runs are the main cost of
`make trim`.

5.8 Clock through an analog bridge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first function run fed the controller's clock from a voltage pulse
through an adc_bridge. The bridge passes an unknown state while the edge
crosses between its thresholds, and Verilog counts both 0 to x and x to 1
as rising edges, so the controller ran at twice the clock. It then read
each decision on the edge that raised strobe, and its words missed the
trim search's by up to 14 steps. The clock is now a digital d_osc source
that never passes an unknown state, and the calibration takes 33.8 us,
540 clocks.

5.9 Controller path lowercased
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of CI on a clean clone failed the three function rows of the
pair at tt, with words at full scale and ready high from the start. The
clone's folder had capitals in its name, and ngspice lowercases the
d_cosim model's sim_args, so Icarus found no compiled controller. ngspice
printed only a note and warnings of mismatched port counts, and the bench
took them for a run. The bench now copies the compiled controller into its
own run folder under a name without capitals and names it there, it treats
both messages as failures, and it refuses a record in which ready is still
high when reset ends.

5.10 Switch pairs that broke before they made
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second cut steers each unit to sum or to dump. Its first drivers were
two inverters a pin, a strong pull-up and a weak pull-down each, the second
inverter making the on gate from the off gate. The pMOS of the second
inverter turned on only once the off gate had fallen near 0.8 V, where the
dump switch was already off, so at the carry the mag5 units' drains fell
from 0.33 to 0.23 V and vbn dipped by 2.7 mV in a scratch run of the DAC at
tt. Each pin now drives a NAND latch whose outputs fall only once the other
output is high, through a weak stack, and the drains stay above 0.27 V.

5.11 Dump holder biased from vbn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC keeps its ports, because other benches instantiate it, so the
holder's bias had to come from vbn, d_p or d_n, and the leak row allows no
current at d_p or d_n. An lvt follower with its gate on vbn held dump at
0.08 to 0.12 V over the corners, since vbn is a single VGS, and pMOS
followers of the regular kind lifted the level by about 1.07 V and dump to
0.6 V. lvt pMOS followers of 1/1 on d_p and d_n, fed 1.5 uA from a copy of
two units, set the holder's gate, and dump sits within -0.06 to +0.10 V of
d over the corners at half of the dump current.

5.12 Gate tracks over the sinks' gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of the second cut ran each bit's on and off tracks in
met2 over the sinks' gates, as the first cut ran its one track a bit. The
extracted DAC coupled up to 20 fF from a gate net to vbn, and the lowest
track of a row more than the next, so mag5's off gate held 7.6 fF more
than its on gate. A carry then left about -1.2 mV on vbn, and while both
gates of a pair are high the switching nets kicked vbn by about 6 mV. The
carry bench on the extracted pair gave -0.39 to +0.11 step at ss_hot and
-0.46 to +0.29 step at ss_cold, worse than the first cut. Alternate rows
now take a bit's on and off tracks in opposite order, so the net charge
cancels, and the tracks run 0.7 um clear of the sinks' gates, which cuts
the coupling to 8.6 fF for mag5 and about 2 fF for the other bits. Each
band grew from 13.4 to 19.4 um, and the bench now gives -0.081 to -0.039
step at ss_hot and -0.076 to +0.005 step at ss_cold.

6 Whole pair in CI
------------------

Each entry names a failure or a wrong estimate met while the calibrating
pair was brought into CI at every corner, its cause and the fix.

6.1 Cores of a co-simulated run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan budgeted two cores for each co-simulated run, because Icarus's
thread was seen at full load beside ngspice. On this machine the 16 MHz
function run of the schematic pair at tt, with its trim search, took
12.6 minutes of wall time and 12.3 minutes of processor time, and Icarus's
thread slept while ngspice ran. The same deck with the controller built by
ngspice's vlnggen for Verilator took 6.5 minutes of wall time and 11.9 of
processor time, with a second thread near full load, and gave the same
words, gain errors within 0.001 dB and residuals within 8 uV. Verilator
halves the wall time of one run but not its processor time, so the benches
keep Icarus, one core a run, and a machine of two cores pays the same for
either.

6.2 Majority of three taken as an average
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's noise term divided the output noise by the square root of 3
for the majority of three on the lowest bits, as if the votes were
averaged. A majority of three Gaussian decisions narrows their spread by
about 1.5, and flicker noise is the same in votes 125 ns apart. The term
now takes 3 sigma of the white part over 1.5 and of the flicker part whole.
The flicker part is K ln(f_-3dB / 1 kHz), with K the excess of the core's
output spectrum at 100 kHz over its 2 MHz density, and the white part is
the 2 MHz density less that share over the output pole's noise bandwidth.

6.3 Trim range from four samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim range was judged from the sigma of the trim search's samples. A
sample sigma from the four or five samples that CI can afford fails a
fifth of seed sets at the measured share and passes many where the 4-sigma
word is past full scale. The offset bench now also prints the untrimmed
offset of each sample in its own DAC units, from one operating point at a
probe word of 16 and one with the stage ahead's 3 mV, and the range row
takes the sigma of that share over 20 samples at tt, ss_cold, ss_hot and
ff_cold. The trim search's few samples in CI judge the residual alone.

6.4 Time reversals in the co-simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 32 MHz the first one-code recalibration on the schematic pair at tt
calibrated normally and still failed: ngspice rejected a time step after a
digital event and backed up behind the time that Icarus had already
reached, and the ivlng shim printed `Error: time reversal (A->B) in Icarus
Shim VPI!` four times and went on, which the bench's failure pattern took
for an error. The shim cannot roll Icarus back, so the line alone cannot
tell a harmless backup from an upset controller. The co-simulated benches
now count these lines and print the count as time_reversals, fail on any
other error line, and replay the controller in Icarus alone on the run's
own record: reset, cal, recal, gain and both comparators' decisions are
read at each rising edge of the 32 MHz clock, a bridge delay before it,
and the replay's pins after each edge must equal the pins of the analog
record at every clock once the supply is up. An input that changes within
1 ns of its reading fails the run, since the replay could not know which
level the controller saw.

The same run on three mismatch samples of the schematic pair at tt printed
5 to 7 reversals a sample, and every replay matched its record at all 192
clocks; the nominal function run at tt printed 31 on the schematic and 43
on the extracted leaves, with 1155 clocks matched.

6.5 Residual in steps with a comparator offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On those three samples the recalibrated words equalled the trim search's in
all twelve cases, yet two residuals at code 0 came to -0.63 and 0.62 of a
step. The step there is only 1.42 to 1.50 mV, and the samples' comparator
offsets reach 0.71 mV at the output, about half a step on top of the
rounding's half step; the trim search on its operating points left the same
-0.98 mV (-0.68 step) for sample 1, I. The rows in steps are judged on
the nominal pair at each corner, where the comparator has no offset. With
mismatch the residual at code 0 is judged in mV, and it stays within 2 mV.

6.6 Processor time of the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second cut of the DAC adds about 200 devices to each channel, and the
first run of the core's configuration with it took 102 minutes of
processor time, about twice the time before, most of it in the function
and HD3 benches. Those benches solved with ngspice's default sparse
solver and stepped 1 ns. With KLU and a 5 ns step, 100 points a period of
the tone, the function bench at ss_cold took 81 s of processor time
against 379 s and moved the gain by under 0.0001 dB. The HD3 bench with
KLU and a 2.5 ns step took 128 s against 218 s and moved HD3 by under
0.01 dB. The image rejection bench, one operating point and three AC
points on the pair, took 92 s against 176 s for 21 samples at tt with the
same figures. The benches of the core and the pair under benches/ now
solve with KLU, except the noise bench, where KLU breaks .noise.

An ngspice run of the extracted pair holds about 840 MB. With two
configurations and a few single benches running beside each other the
machine ran out of memory and the kernel killed runs, which signoff
reported as runs that gave no value. CI runs the configurations one after
another.

The last run of .ci/run on a clean clone took 45.9 minutes of wall time
and 272 minutes of processor time on 8 cores, and the run before it 39.8
and 231 minutes with the same figures, so the times vary by about a sixth
between runs on this machine. In the last run the pair's configuration took
195 minutes of processor time, about 94 in the five calibrating runs, and
its calibrating run at ss_cold alone took 20.5 minutes, so it sets the wall
time of that configuration. Both figures are above their aims of 30 and
about 200 minutes and stay open in signoff/pending.

6.7 Locked limits of the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair's locked limits were first only copied into signoff/, to be
included once the pair is drawn as one macro. The first CI run then failed
at the pair's configuration, because the lock check requires a
configuration to include the locked limits of its own name, and signoff
refuses a pending row on the lock. The configuration now includes them. It
takes their corners and the two rows of the calibrated function, and
becomes kind analog with the seven drawn leaves as its cells, each passing
DRC and LVS there, until the macro replaces them.

6.8 Messages inside records
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of `make trim` lost 3 of the first 77 searches that ended.
ngspice buffers its output and writes its messages at once, and the
runners sent both into one log, so a note of gmin stepping landed inside a
record when the output buffer was flushed in mid-line. The parser then
refused the record, or missed it and reported no word for the code. A run
now writes its output to run.log and its messages to run.err, and the
records are read from the output alone. The next run of .ci/run gave the
same figures as the one before the change, row by row.
