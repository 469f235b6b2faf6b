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
and cap high). The run was repeated on the present design, with the input
stage, second stage and load matrix simulated from their extracted layouts
(capacitance only) and the common-mode loop and bias from their schematics.
The table lists the worst figure of each row at each crossing in that run.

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
     - -0.171 (code 0)
     - 12.91
     - -45.3 (code 0)
     - 74.7
     - 59.3
     - 0.025
   * - ff, 1.62 V, 85 C, res and cap low
     - -0.222 (code 4)
     - 16.23
     - -50.9 (code 0)
     - 75.1
     - 61.2
     - 0.000
   * - ss, 1.62 V, -40 C, res and cap low
     - +0.138 (code 3)
     - 17.28
     - -45.3 (code 0)
     - 73.4
     - 59.7
     - 0.000
   * - ff, 1.98 V, 85 C, res and cap high
     - -0.202 (code 0)
     - 12.16
     - -52.8 (code 0)
     - 76.1
     - 61.0
     - 0.047

Every row is met at every crossing in both runs, so no block needed mending
and no case was added to a configuration that CI runs. A start-up of
0.000 us means that the output common mode was already within 20 mV of vref
when the supply ramp ended. The phase margins are the worst over the eight
codes and both loads. The lowest common-mode margin is at the slow, cold,
high-supply crossing, where the loop gain is highest, as the plan expected.

3 Drawn blocks
--------------

Each entry names a failure met while the input stage, second stage and load
matrix were drawn by layout/bodpga_layout.py and the core was simulated with
them extracted, its cause and the fix now in the script and netlists.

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
