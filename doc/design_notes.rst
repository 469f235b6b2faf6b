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

2 Crossings of the ranges
-------------------------

Before the corners were taken as closed, the short benches (ac, bandwidth,
hd3, stability and startup, with every code and load that the binding rows
use) ran once on the schematic at four crossings of the specified ranges,
with `make crossings` (`signoff run sweeps/crossings.toml`). That
configuration holds the specification's limits for those rows and is not
part of CI. The table lists the worst figure of each row at each crossing.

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
     - -0.245 (code 0)
     - 12.39
     - -45.0 (code 0)
     - 74.7
     - 56.7
     - 0.029
   * - ff, 1.62 V, 85 C, res and cap low
     - -0.357 (code 4)
     - 15.79
     - -50.4 (code 0)
     - 74.9
     - 58.7
     - 0.000
   * - ss, 1.62 V, -40 C, res and cap low
     - +0.121 (code 3)
     - 16.47
     - -47.1 (code 0)
     - 73.2
     - 57.3
     - 0.000
   * - ff, 1.98 V, 85 C, res and cap high
     - -0.276 (code 0)
     - 11.86
     - -52.6 (code 0)
     - 76.1
     - 58.5
     - 0.048

Every row is met at every crossing, so no block needed mending and no case
was added to a configuration that CI runs. A start-up of 0.000 us means that
the output common mode was already within 20 mV of vref when the supply ramp
ended. The phase margins are the worst over the eight codes and both loads,
and the lowest common-mode margin is at the slow, cold, high-supply crossing
where the loop gain is highest, as the plan expected.
