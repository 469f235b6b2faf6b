..  ----------------------------------------------------------------------------
..  datasheet.rst : bodpga programmable gain amplifier datasheet
..  ----------------------------------------------------------------------------

bodpga datasheet
================

1 Description
-------------

bodpga is a pseudo-differential programmable gain amplifier for the I or Q
baseband of a low-IF Bluetooth Low Energy receiver on SKY130. It takes the
2 MHz IF from the channel filter at 0.9 V common mode and drives a sampling
ADC of 0.7 to 2 pF per output. Eight codes give 2.5 to 20 dB in 2.5 dB
steps from 1.62 to 1.98 V and -40 to 85 C, and a ninth code gives 0 dB.

The gain is a ratio of resistors and device counts. The input devices M1
carry a fixed current, so their sources follow the input and the whole
current of the degeneration resistor RS flows in the boost devices M6. The
gm-boost loop through node A makes the input transconductance nearly
1/(n RS/2), where 1/n is the source follower's factor. M14 copies M6 N = 4
times into the output branch, and an lvt cascode with its gate on the same
side's input holds M14's drain at M6's drain voltage at every corner. The
differential gain is

.. code-block:: text

   Av = N (RL || RLd/2) / (n RS/2)

where RL is the load to vdd and RLd the switched shunt between the outputs.
The degeneration bit selects one of two RS values for the 10 dB step, and
the thermometer-coded load word adds shunts for the 2.5 dB steps. A
five-transistor OTA holds the output common mode at vdd/2 through the
output current sources. The block diagram shows the five blocks of the
signal path. The input stage, second stage, load matrix and common-mode
loop form one channel with the trim DAC and comparator of section 9, and
the matched I/Q pair of section 8 puts two channels on one bias block.

.. code-block:: text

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

2 Pins
------

The core is the subcircuit bodpga in design/bodpga.spice. The table lists
its pins in the order of the subcircuit.

======  =========  ==============================  ==========================
Pin     Direction  Level                           Function
======  =========  ==============================  ==========================
vdd     supply     1.62 to 1.98 V                  supply
vss     ground     0 V                             ground and substrate
inp     input      0.9 V common mode, 1 kOhm each  non-inverting input
inn     input      0.9 V common mode, 1 kOhm each  inverting input
outp    output     vdd/2, 0.7 to 2 pF              output to the ADC
outn    output     vdd/2, 0.7 to 2 pF              output to the ADC
ibias   input      10 uA into the pin              reference current
degen   input      0 or vdd, static                degeneration bit
load0   input      0 or vdd, static                first shunt
load1   input      0 or vdd, static                second shunt
load2   input      0 or vdd, static                third shunt
load3   input      0 or vdd, static                fourth shunt
sgn     input      0 or vdd, static                trim sign, high sinks at p
half    input      0 or vdd                        half trim unit, rounding
mag0    input      0 or vdd, static                trim magnitude, 1 unit
mag1    input      0 or vdd, static                trim magnitude, 2 units
mag2    input      0 or vdd, static                trim magnitude, 4 units
mag3    input      0 or vdd, static                trim magnitude, 8 units
mag4    input      0 or vdd, static                trim magnitude, 16 units
mag5    input      0 or vdd, static                trim magnitude, 32 units
sense   input      0 or vdd                        comparator taps closed
strobe  input      0 or vdd, one clock at 32 MHz   comparator decision
cmp     output     0 or vdd                        last decision, outp > outn
======  =========  ==============================  ==========================

The gain pins are static. Each drives an inverter inside its block, so no
level shifter or decoder is needed. The trim pins from sgn to cmp belong to
the offset cancellation of section 9. The specified core carries its trim
DAC and comparator, and every row of section 4 is judged with them
attached at word zero, sense and strobe low.

3 Gain codes
------------

Code k has the nominal gain 2.5 (k + 1) dB. The table gives the pin
settings of each code with its gain at 2 MHz at tt from the transistors
and from the model, and the largest gain error over the five corners. All
figures come from one run of `signoff run signoff/bodpga.toml`, with all
seven leaves extracted from their layouts. The trim DAC is held at word zero
and the comparator's taps are open, as in normal operation.

====  ============  =====  ============  ===============  ================  ================  =======
Code  Nominal (dB)  degen  load3..load0  Gain at tt (dB)  Model at tt (dB)  Worst error (dB)  Corner
====  ============  =====  ============  ===============  ================  ================  =======
7     20.0          0      0000          20.10            20.10             +0.268            ff_cold
6     17.5          0      0001          17.52            17.52             -0.215            ss_hot
5     15.0          0      0011          14.96            14.96             -0.200            ss_hot
4     12.5          0      0111          12.39            12.39             -0.214            ss_hot
3     10.0          1      0000          10.08            10.09             +0.211            ff_cold
2     7.5           1      0001          7.51             7.51              -0.172            ss_hot
1     5.0           1      0011          4.95             4.95              -0.155            ss_hot
0     2.5           1      0111          2.39             2.38              -0.167            ss_hot
-1    0.0           1      1111          -0.14            -0.15             -0.160            ff_hot
====  ============  =====  ============  ===============  ================  ================  =======

Code -1 lies below the specified range. It is judged by stretch rows of the
project's own, and its HD3 misses -40 dBc at both slow corners, with
-37.2 dBc at ss_cold and -38.9 dBc at ss_hot (section 4).

4 Electrical characteristics
----------------------------

Every row is judged at five corners: tt (1.8 V, 27 C), ss_cold and ss_hot
(ss, 1.62 V, -40 and 85 C, resistors and capacitors high), and ff_cold and
ff_hot (ff, 1.98 V, -40 and 85 C, resistors and capacitors low). The source
is 1 kOhm per side at 0.9 V common mode, ibias is 10 uA and each output is
loaded by 2 pF unless the row says otherwise.

In the source column, extracted blocks means that all seven leaves were
simulated from their extracted layouts (capacitance only), and the wiring
between blocks from the estimate in design/bodpga_channel.spice, because
the top level is not drawn. Model rows are judged on the
figures of the model in section 6. The column at tt gives the worst value
at that corner, and the worst column the worst over all corners, codes and
loads that the row names.

The table comes from the same run as section 3.

============================================================================================  ==================  ========  ========  ============================  ================  =======
Row                                                                                           Limit               At tt     Worst     Where                         Source            Kind
============================================================================================  ==================  ========  ========  ============================  ================  =======
Gain at 2 MHz against its nominal step, every code                                            -1 to 1 dB          -0.1146   0.268     ff_cold code=7                extracted blocks  binding
Gain at 2 MHz against its nominal step, every code, mismatch                                  -1 to 1 dB          -0.2063   -0.2063   tt code=0 sample 6            extracted blocks  binding
-3 dB bandwidth, 20 dB code, 2 pF per output                                                  at least 8 MHz      14.2      12.37     ss_hot                        extracted blocks  binding
Input-referred noise at 2 MHz, 20 dB code, source excluded                                    at most 40 nV/rtHz  26.18     30.18     ss_hot                        extracted blocks  binding
HD3 at 0.6 Vpp differential output and 2 MHz                                                  at most -40 dBc     -50.58    -46.02    ss_hot code=0                 extracted blocks  binding
Phase margin of each gm-boost loop                                                            at least 45 deg     74.6      72.33     ff_cold cload=0.7p code=4     extracted blocks  binding
Phase margin of the common-mode loop                                                          at least 45 deg     60.63     59.5      ff_cold cload=2p code=0       extracted blocks  binding
Supply power at 1.8 V, 27 C, 20 dB code, bias and divider included                            at most 1.5 mW      1.178     1.178     tt                            extracted blocks  binding
Whole PGA from power-up, 2 MHz tone, gain against its step                                    -1 to 1 dB          -0.125    -0.125    tt code=0                     extracted blocks  binding
Whole PGA from power-up, 2 MHz tone, gain against its step                                    -1 to 1 dB          -0.125    0.2673    ff_cold code=7                extracted blocks  binding
Output common mode settled within 20 mV after the supply ramp                                 at most 10 us       0.1056    0.2117    ss_cold                       extracted blocks  binding
Model gain against transistor gain at 2 MHz, every code                                       -0.3 to 0.3 dB      0.003918  0.005917  ss_cold                       model             binding
-3 dB bandwidth, 20 dB code, 2 pF per output                                                  at least 12 MHz     14.2      12.37     ss_hot                        extracted blocks  stretch
Input offset from mismatch, before offset cancellation                                        at most 5 mV        3.676     3.676     tt, sigma of 20 samples       extracted blocks  stretch
Model gain at 2 MHz against its nominal step, every code                                      -1 to 1 dB          -0.1164   0.2665    ff_cold                       model             binding
Model -3 dB bandwidth, 20 dB code, 2 pF per output                                            at least 8 MHz      14.12     12.33     ss_hot                        model             binding
Model input-referred noise at 2 MHz, 20 dB code                                               at most 40 nV/rtHz  26.19     30.19     ss_hot                        model             binding
Gain at 2 MHz of the 0 dB extension code against 0 dB                                         -1 to 1 dB          -0.1437   -0.1596   ff_hot code=-1                extracted blocks  stretch
HD3 of the 0 dB extension code at 0.6 Vpp differential output                                 at most -40 dBc     -41.58    -37.19    ss_cold code=-1               extracted blocks  stretch
Untrimmed offset at the 20 dB code as a share of the full scale left after 3 mV at the input  at most 0.25        0.1923    0.2098    ff_cold, sigma of 20 samples  extracted blocks  binding
============================================================================================  ==================  ========  ========  ============================  ================  =======

Every binding row is met. The first function row runs at tt alone and the
second at every corner, both from power-up over 20 us with the blocks as
transistors. The mismatch rows use fixed seeds, 8 samples for the gain and
20 for the offset. The last stretch row is missed at both slow corners,
with -37.19 dBc at ss_cold and -38.87 dBc at ss_hot, since code -1 takes
the largest input of any code. The start-up row is set by the bias, since
the DAC's unit gates load vbn with about 9 pF.

5 Typical curves
----------------

The curves below are drawn by `make curves` (scripts/curves.py) from one run
of `signoff run sweeps/curves.toml`, which is not part of CI. That run
simulates the same netlists as section 3, with all seven leaves extracted,
and holds its points to the specification's limits. Each plot
names its run and says whether it shows transistors or the model.

The gain of every code against frequency at tt and at ss_hot, the corner
with the least bandwidth, is shown first. The 20 dB code reaches 14.2 MHz
at tt and 12.4 MHz at ss_hot.

.. image:: curves/gain_response.png

HD3 against the differential output amplitude at codes 0 and 7 at tt comes
from one transistor transient for each amplitude. At 0.6 Vpp it is
-50.3 dBc at code 0 and -71.7 dBc at code 7. Above the specified swing,
code 0 reaches -41.0 dBc at 0.79 Vpp and -32.8 dBc at 0.96 Vpp.

.. image:: curves/hd3_amplitude.png

The input-referred noise density of the 20 dB code is shown at tt and
ss_hot. Its rise below 1 MHz is flicker noise.

.. image:: curves/noise_spectrum.png

The model's gain less the transistors' gain at 2 MHz is shown for every code
at the five corners. The largest difference is +0.006 dB.

.. image:: curves/model_agreement.png

The gain error over supply and temperature at the typical process is a
record kept out of CI, and comes from the model, whose block testbenches
ran at each of the nine points. It stays between -0.19 and +0.21 dB.

.. image:: curves/gain_supply_temperature.png

6 Model
-------

6.1 Equations
~~~~~~~~~~~~~

bodpga/model.py computes the gain, bandwidth and input-referred noise from
parameters that block testbenches measure at the same corner. The gain of
code k at frequency f is

.. code-block:: text

   Av(k, f)     = Gm(degen, f) N Z_out(load, f)
   Gm(degen, f) = Gm / (1 + j f / f_A)
   Z_out(load, f) = RL,eff / (1 + j 2 pi f RL,eff C_out)

Gm holds the follower factor 1/n, the finite boosted transconductance and
the switch resistance, because it is measured as the differential current
in M6 per volt of source signal. N is the copy ratio with its cascode, and
RL,eff is the half circuit's output resistance with RL, Rcm, the output
sources, the cascodes and the shunts of the load word. The -3 dB bandwidth
solves (1 + f^2/f_A^2)(1 + f^2/f_out^2) = 2 with f_out = 1/(2 pi RL,eff
C_out). Each block's output noise v_k at 2 MHz and the 20 dB code is taken to
the M6 drains as i_k = v_k / (N |Z_out|), and the input-referred noise is the
root sum of the i_k over |Gm|. The file holds no constant that a bench did
not measure.

6.2 Block testbenches
~~~~~~~~~~~~~~~~~~~~~

The testbenches under benches/blocks/ keep every block in place with its
real neighbours, so each parameter is taken with the loads that it sees in
the core. The table lists them.

==========  ======================  ===================================================
Testbench   Parameters              Method
==========  ======================  ===================================================
input.sp    Gm, f_A for each degen  current probes between RS and the M6 drains
output.sp   N                       M6 current probes, outputs shorted for AC only
matrix.sp   RL,eff, C_out per word  0.5 A AC into each output in antiphase
noise.sp    v_k of every block      .noise at 2 MHz with each device's contribution
==========  ======================  ===================================================

Gm and N are read at 100 kHz, f_A where Gm has fallen by 3 dB, RL,eff at
100 kHz and C_out from the admittance at 2 MHz. Each load word is measured
with degen low (codes 7 to 4), and word 1111 with code -1.

6.3 Parameters
~~~~~~~~~~~~~~

The command bench model (`python3 -m bodpga.model_bench`) runs the block
testbenches and the core's ac, bandwidth and noise testbenches at each
corner, on the same netlists as every other row. The table gives the
parameters of the run of section 3.

==================  ======  =======  ======  =======  ======
Parameter           tt      ss_cold  ss_hot  ff_cold  ff_hot
==================  ======  =======  ======  =======  ======
Gm, degen 0 (mS)    0.5319  0.4848   0.4565  0.6329   0.5917
Gm, degen 1 (mS)    0.1680  0.1527   0.1451  0.1989   0.1884
f_A, degen 0 (MHz)  141     165      124     169      126
f_A, degen 1 (MHz)  641     798      682     581      448
N                   3.9729  3.9686   3.9682  3.9760   3.9751
RL,eff 0000 (kOhm)  4.833   5.269    5.434   4.126    4.331
RL,eff 0001 (kOhm)  3.577   3.925    4.066   3.039    3.197
RL,eff 0011 (kOhm)  2.657   2.931    3.045   2.250    2.370
RL,eff 0111 (kOhm)  1.974   2.186    2.276   1.667    1.758
RL,eff 1111 (kOhm)  1.474   1.637    1.707   1.243    1.311
C_out 0000 (pF)     2.309   2.339    2.351   2.261    2.274
C_out 0001 (pF)     2.257   2.286    2.298   2.210    2.224
C_out 0011 (pF)     2.218   2.246    2.258   2.172    2.185
C_out 0111 (pF)     2.166   2.193    2.205   2.122    2.135
C_out 1111 (pF)     2.218   2.234    2.241   2.196    2.201
==================  ======  =======  ======  =======  ======

Gm and RL,eff move by about 15% over the corners in opposite directions,
since every resistor is the same res_high_po, so their product holds the
gain. N stays within 0.8% of 4 at every corner.

6.4 Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model is compared with the transistors on the gain of every code at
2 MHz, the locked row within 0.3 dB. Its bandwidth and noise are printed
beside the transistors' figures from the core's own testbenches in the same
run. The table gives the worst gain difference over the eight codes.

=======  =====================  ======================  ============================  ======================  ============================
Corner   Worst gain delta (dB)  Bandwidth, model (MHz)  Bandwidth, transistors (MHz)  Noise, model (nV/rtHz)  Noise, transistors (nV/rtHz)
=======  =====================  ======================  ============================  ======================  ============================
tt       +0.0039                14.12                   14.20                         26.19                   26.18
ss_cold  +0.0059                12.84                   12.87                         26.69                   26.69
ss_hot   +0.0053                12.33                   12.37                         30.19                   30.18
ff_cold  +0.0026                16.89                   17.02                         22.49                   22.48
ff_hot   +0.0030                15.90                   16.03                         25.39                   25.39
=======  =====================  ======================  ============================  ======================  ============================

The gains agree within 0.01 dB because Gm N and Z_out are the Norton
equivalent of a circuit that is linear at 2 MHz, taken at the same
operating point. The remainder comes from conditions that differ between
the testbenches and the core, such as the shorted outputs of output.sp.
The model's bandwidth lies up to 0.7% low, because Gm rises by 2.5 to 4.6%
between 18 and 28 MHz before its pole, which a single pole does not follow.
The noise terms come from the same .noise analysis as the noise row, so the
two noise columns differ only by the model's gain.

6.5 Noise by block
~~~~~~~~~~~~~~~~~~

The table gives each block's input-referred term at 2 MHz and the 20 dB
code. M6 and M14 belong to the second stage, so its term holds the boost
devices' flicker noise, which leads at every corner.

=============  =====  =======  ======  =======  ======
Block          tt     ss_cold  ss_hot  ff_cold  ff_hot
=============  =====  =======  ======  =======  ======
bodpga_bias    0.01   0.01     0.01    0.00     0.01
bodpga_cmfb    0.63   0.58     0.75    0.51     0.66
bodpga_cmp     0.00   0.00     0.00    0.00     0.01
bodpga_dac     0.01   0.01     0.01    0.01     0.01
bodpga_input   15.11  14.03    18.19   11.99    15.82
bodpga_matrix  0.01   0.01     0.01    0.01     0.01
bodpga_output  21.37  22.70    24.08   19.02    19.85
fixture        0.00   0.00     0.00    0.00     0.00
=============  =====  =======  ======  =======  ======

The common-mode loop and the bias add their noise mostly in common mode,
which the differential output rejects, and every shunt is off at code 7.

7 Layout
--------

Each leaf is drawn by its own script under layout/ with klayout.db, over a
module of the unit devices that every block uses. Each passes both DRC decks
and LVS in its own configuration, signoff/BLOCK.toml, whose rows hold with
that block extracted. The table gives the figures of `signoff run` on each
of the seven configurations, with the row nearest its limit.

=============  ==========  =====  =====  ==========================  ==========================
Block          Area (um2)  DRC    LVS    Row, block extracted        Worst figure
=============  ==========  =====  =====  ==========================  ==========================
bodpga_input   1935.5      clean  match  gain error                  -0.183 dB, ff_hot, code 4
bodpga_output  2499.6      clean  match  gain error                  -0.182 dB, ff_hot, code 4
bodpga_matrix  2715.8      clean  match  gain error                  -0.185 dB, ff_hot, code 4
bodpga_cmfb    2543.9      clean  match  common-mode phase margin    60.4 deg, tt, 2 pF, code 0
bodpga_bias    1859.6      clean  match  function from power-up      -0.134 dB, ff_hot, code 0
bodpga_dac     6964.0      clean  match  trim step                   0.795 uA, ff_cold
bodpga_cmp     1137.4      clean  match  comparator offset, sigma    0.629 mV, ss_hot, 20 samples
=============  ==========  =====  =====  ==========================  ==========================

The top level is not drawn, and neither is the controller's placed and
routed block beside the analog. The picture shows the seven leaves from
left to right, each named under it, with a 20 um scale bar.

.. image:: layout.png

8 I/Q pair
----------

8.1 Description
~~~~~~~~~~~~~~~

bodpga_iq in design/bodpga_iq.spice is the matched I/Q pair. It holds two
channels, each the input stage, second stage, load matrix and common-mode
loop of the core, and one bias block whose vbp, vbn and vref drive gates
only. Both channels take the same gain pins, so a code sets both gains.
Each channel carries its own trim DAC and comparator, and the pair cancels
its DC offset as section 9 describes. The pair is not yet drawn as one
macro.

The gain difference between the channels sets the image rejection that the
pair leaves to the receiver. Each outer segment of RS is 4 x 4 units and
each RL two parallel strings of nine units, both the core's one resistor
unit, because a sensitivity run over the device groups showed these two to
lead the difference. At the 20 dB code the M6:M14 array now leads it.

8.2 Pins
~~~~~~~~

The table lists the pins of bodpga_iq in the order of the subcircuit.

======  =========  ==============================  ==========================
Pin     Direction  Level                           Function
======  =========  ==============================  ==========================
vdd     supply     1.62 to 1.98 V                  supply
vss     ground     0 V                             ground and substrate
inp_i   input      0.9 V common mode, 1 kOhm each  I non-inverting input
inn_i   input      0.9 V common mode, 1 kOhm each  I inverting input
inp_q   input      0.9 V common mode, 1 kOhm each  Q non-inverting input
inn_q   input      0.9 V common mode, 1 kOhm each  Q inverting input
outp_i  output     vdd/2, 0.7 to 2 pF              I output to the ADC
outn_i  output     vdd/2, 0.7 to 2 pF              I output to the ADC
outp_q  output     vdd/2, 0.7 to 2 pF              Q output to the ADC
outn_q  output     vdd/2, 0.7 to 2 pF              Q output to the ADC
ibias   input      10 uA into the pin              reference current
degen   input      0 or vdd, static                degeneration bit, both
load0   input      0 or vdd, static                first shunt, both
load1   input      0 or vdd, static                second shunt, both
load2   input      0 or vdd, static                third shunt, both
load3   input      0 or vdd, static                fourth shunt, both
sgn_i   input      0 or vdd, static                I trim sign
mag0_i  input      0 or vdd, static                I trim magnitude, 1 unit
...     input      0 or vdd, static                mag1_i to mag4_i
mag5_i  input      0 or vdd, static                I trim magnitude, 32 units
sgn_q   input      0 or vdd, static                Q trim sign
mag0_q  input      0 or vdd, static                Q trim magnitude, 1 unit
...     input      0 or vdd, static                mag1_q to mag4_q
mag5_q  input      0 or vdd, static                Q trim magnitude, 32 units
half    input      0 or vdd                        half trim unit, both
sense   input      0 or vdd                        comparator taps, both
strobe  input      0 or vdd, one clock at 32 MHz   comparator decision, both
cmp_i   output     0 or vdd                        I decision, outp > outn
cmp_q   output     0 or vdd                        Q decision, outp > outn
======  =========  ==============================  ==========================

8.3 Characteristics
~~~~~~~~~~~~~~~~~~~

The two rows of the calibrated function from power-up are locked limits
of the pair. Its other rows are the project's own, since the specification
gives no figures for the pair. The table comes from one run of `signoff run
signoff/bodpga_iq.toml` at the five corners of section 4, with all seven
leaves of both channels extracted (capacitance only) and the mismatch rows
at fixed seeds. Each row names the corners where it is judged. Section 9
gives the rows of the offset cancellation.

==================================================================  ===============  ======  ===================================  ===========
Row                                                                 Limit            Worst   Where                                Corners
==================================================================  ===============  ======  ===================================  ===========
Image rejection at 2 MHz, same input on both, every code            at least 35 dB   41.35   ss_cold code 6 sample 15             tt, ss_cold
Image rejection at 2 MHz without mismatch, every code               at least 35 dB   120.0   every corner and code                all five
Image rejection at 2 MHz, same input on both, every code (stretch)  at least 40 dB   41.35   ss_cold code 6 sample 15             tt, ss_cold
Sigma of the gain difference at 2 MHz, 20 dB code                   at most 0.08 dB  0.0639  ss_cold code 7, sigma of 20 samples  tt, ss_cold
Crosstalk from I to Q at 2 MHz, 20 dB code                          at most -50 dB   -156.2  ss_hot                               all five
Crosstalk from I to Q at 2 MHz, 20 dB code, mismatch                at most -50 dB   -103.4  tt sample 2                          tt
Supply power at 1.8 V, 27 C, 20 dB code, shared bias                at most 3 mW     2.299   tt                                   tt
Start-up, supply ramp to bias and output common mode settled        at most 10 us    1.241   ss_hot                               all five
Calibrated from power-up, tones at codes 0 and 7, gain error        within 1 dB      -0.132  tt                                   tt
Calibrated from power-up, tones at codes 0 and 7, gain error        within 1 dB      -0.361  ss_hot                               all five
==================================================================  ===============  ======  ===================================  ===========

Image rejection comes from the gain ratio g and the phase difference phi of
the two channels at 2 MHz, with the same source on both inputs.

.. code-block:: text

   IRR = 10 log10((1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2))

The crosstalk bench drives I alone and feeds both channels through one
supply line of 1 Ohm and 1 nH, so the shared supply and the shared bias nets
are the paths between the channels. Without mismatch a tone on I turns into
no common mode, so the row at every corner reads far below any real
coupling, and the row with mismatch gives the figure. Coupling through a
drawn pair and its substrate is not included. The pair's power is that of
two channels and one bias block with both trim words at full scale, sense
open and the clock stopped, against 1.178 mW for the core with its own
bias. Every DAC unit draws its current at any word, so the words change
where the current flows and not how much.

Every row is met, the stretch row included. In this run the worst sample
gives 41.35 dB at ss_cold, code 6, sample 15, against 36.8 dB before the
second cut of the DAC. A
sample's mismatch draws follow the netlist's devices, so the new netlist
drew new samples, and the run does not separate that from any change the
DAC made. The row without mismatch judges what differs between the channels
by design, such as a crossed pin, and reads its ceiling of 120 dB when
nothing does.

8.4 Image rejection against code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the worst of the 20 samples at each code and corner of the
same run, as `make irr-plot` prints it.

====  ============  =================
Code  At tt (dB)    At ss_cold (dB)
====  ============  =================
0     44.82         43.81
1     44.60         44.22
2     43.95         43.36
3     44.00         43.40
4     43.29         41.97
5     43.52         42.21
6     42.48         41.35
7     43.22         42.43
====  ============  =================

The plot shows every sample. It is drawn by `make irr-plot`
(scripts/irr_plot.py) from the same run.

.. image:: irr_samples.png

9 Offset cancellation
---------------------

9.1 Description
~~~~~~~~~~~~~~~

Untrimmed, the input-referred offset of one channel has a sigma of
3.68 mV at tt (section 4, 20 samples, extracted), so at 4 sigma its output
at the 20 dB code would be 147 mV off, too much for a DC-coupled ADC. At power-up the
controller rtl/bodpga_dcoc.sv calibrates every code of both channels
through the comparator on each channel's outputs and the trim DAC in each
channel's output branch. It keeps one word per code and channel, and after
calibration it applies the code on its gain input and that code's word on
the same clock edge, so an AGC step needs no new calibration. Between
packets a request on recal recalibrates the code in use alone, so a
receiver can trim drift in under 2 us.

The pair needs its bias and common mode settled before the first decision.
cal may rise 10 us after the end of the supply ramp, the limit of the
pair's start-up row, and the calibrating run of the pair raises it there.

The DAC sinks its current at d_p or d_n, the sources of the cascodes Mc.
That node is low impedance, so the DAC's capacitance stays off the outputs
and off the boost loop. An input offset Vos gives Vos Gm N RL,eff at the
output and a trim current I gives I RL,eff, so the cancelling current is
Vos Gm N and depends on the degeneration state alone. The controller still
keeps one word per code, because RL mismatch, the shunts and the
comparator's own offset add terms that depend on the load word.

9.2 Controller pins
~~~~~~~~~~~~~~~~~~~

The controller is synthesisable SystemVerilog. Every output is a flip-flop
and has the polarity of the pair's pin that it drives. The co-simulation
benches feed each output complemented to a kit inverter, which restores that
polarity. The table lists its pins.

======  =========  =====  ===================================================
Pin     Direction  Width  Function
======  =========  =====  ===================================================
clk     input      1      clock, 32 MHz
rst_n   input      1      reset, asserted at once, released on the second edge
cal     input      1      a rising edge starts the calibration of every code
recal   input      1      a rising edge recalibrates the code on gain
gain    input      4      gain code, 0 to 7, and 8 for 0 dB
cmp_i   input      1      I comparator decision, outp_i above outn_i
cmp_q   input      1      Q comparator decision, outp_q above outn_q
degen   output     1      degeneration bit of both channels
load    output     4      load word of both channels
dac_i   output     7      I trim word, sign then magnitude
dac_q   output     7      Q trim word, sign then magnitude
half    output     1      half unit of both DACs, rounding decision
sense   output     1      closes the comparator gates
strobe  output     1      comparator clock
ready   output     1      low from reset until the first calibration or
                          recalibration ends, then high while none runs
======  =========  =====  ===================================================

The decode of gain into degen and load is that of section 3, and codes 9
to 15 take the 0 dB row. rst_n clears every flip-flop at once and is
released through two flip-flops. cal, recal and each bit of gain pass two
flip-flops. Bits of gain that change together may resolve on different
edges, so a gain value is taken only when two successive synchronised
samples agree. That one registered gain sets degen, load and the row of
the word table, so a gain change applies one whole code and its word on
the same edge, 5 clocks (156 ns) after the pins change. cal reaches the
search 3 clocks after its edge, and recal likewise.

Reset clears the word table, so every word is zero until its code has been
calibrated. A request is taken only while no calibration runs. One that
rises during a calibration is dropped, and its pin must fall and rise again
after ready. When cal and recal rise on the same edge, cal wins.

9.3 Calibration sequence
~~~~~~~~~~~~~~~~~~~~~~~~

On a calibration the controller lowers ready, raises sense, applies the
code and starts the search. Both channels are searched at once with the
same timing, each decision taken on the clock edge that ends a one-clock
strobe. A sample agrees when the output has not crossed zero, so a trial
bit is kept when the comparator still reads the sign of the untrimmed
offset. The table lists the steps of one code.

===============================  ======  =================================
Step                             Clocks  Decision
===============================  ======  =================================
code applied, word zero          16      none, the outputs settle
sign                             1       sign of the untrimmed offset
bits 5 to 2, each                5       4 clocks of settling, 1 strobe
bits 1 and 0, each               9       majority of three strobes
rounding, half unit added        5       one step up if still agreeing
one code in all                  60
===============================  ======  =================================

The sequence is counted in clocks. At 32 MHz the 4 clocks before a strobe
are 125 ns and the 16 after a code change 0.5 us. The calibration on cal
takes the nine codes, 543 clocks from the pin's edge to ready, 16.97 us.
The recalibration on recal takes only the code on gain, 63 clocks, 1.97
us, and rewrites its word. A 16 MHz reference doubles both times. When a
calibration ends sense falls, ready rises and the word of the code on gain
is applied. A plain search ends on the last word that does not overshoot
and leaves up to one step. The rounding decision with the half unit leaves
half a step.

9.4 Trim DAC
~~~~~~~~~~~~

bodpga_dac has a sign and six binary magnitude bits of 0.75 uA, mirrored
from vbn by units of W/L 2.85/5.5. Each unit has its own pair of switches,
one to the sum node and one to a dump node, so the groups are exact counts
of units and every unit draws its current at any word. The dump node is
held within 0.1 V of d_p and d_n by an nMOS follower, so a unit keeps the
same drain voltage whichever way it is steered and the charge on vbn does
not follow the word. Each pin drives its pair of gates from a NAND latch
whose outputs fall slowly and only once the other output is high, so a
switch opens only after its partner has closed. The sign steers the sum to
d_p or d_n. The half unit is two units in series, half the current. The
range covers 4 sigma of the input offset at the largest Gm N, at ff_cold,
and 3 mV at the input from the stage ahead. The table gives `signoff run
signoff/bodpga_dac.toml` with the DAC extracted.

=======  =========  ===============  ================  =========  =========================  ========================
Corner   Step (uA)  Full scale (uA)  Half unit (step)  Leak (nA)  Loss, d_p 0.1 V lower (%)  d_p / d_n at word 0 (fF)
=======  =========  ===============  ================  =========  =========================  ========================
tt       0.745      46.88            0.476             0.021      1.18                       10.9 / 93.0
ss_cold  0.753      47.41            0.485             0.017      2.08                       11.1 / 96.2
ss_hot   0.706      44.44            0.473             0.045      1.41                       11.3 / 96.8
ff_cold  0.795      50.03            0.484             0.020      1.16                       10.4 / 88.9
ff_hot   0.739      46.53            0.473             0.048      0.84                       10.5 / 89.4
=======  =========  ===============  ================  =========  =========================  ========================

The step stays within 0.706 to 0.795 uA over the corners, against 0.675 to
0.825 uA, and the half unit within 0.473 to 0.485 of a step, against 0.45
to 0.55. The DNL at the major carry, word 32 against 31, has a sigma of
0.124 step over 20 samples at tt, against 0.15. The units and the dummies
load vbn with 7.8 to 8.1 pF in each DAC.

A word change moves no charge on vbn through the units' drains, but the
gate tracks still couple a little to vbn. The carry bench of the pair steps
both channels' words from 31 to 32 units and back, with I and Q of opposite
sign, and reads each output at the strobe, 125 ns after the change, against
its settled value. The table gives the error in steps from `signoff run
signoff/bodpga_iq.toml`, every leaf extracted.

=======  ==========================  ====================
Corner   Error at the strobe (step)  Limit (step)
=======  ==========================  ====================
ss_hot   -0.081 to -0.039            within 0.1
ss_cold  -0.076 to +0.005            within 0.1
=======  ==========================  ====================

9.5 Comparator
~~~~~~~~~~~~~~

bodpga_cmp takes the outputs through two lvt transmission gates that close
only while sense is high and strobe low. The pair then decides on the
charge held by two 0.29 pF capacitors, a StrongARM latch of 64 um2 of gate
a side resets between decisions, and an SR latch holds the decision. The
table gives `signoff run signoff/bodpga_cmp.toml` with the comparator
extracted.

=======  =================  ==================  =============================
Corner   Offset sigma (mV)  Decision time (ns)  Added to outp, sense low (fF)
=======  =================  ==================  =============================
tt       0.616              2.21                3.20
ss_cold  0.584              5.30                3.36
ss_hot   0.629              3.65                3.43
ff_cold  0.620              1.41                2.97
ff_hot   not run            1.53                3.01
=======  =================  ==================  =============================

The offset is the sigma of 20 samples, each found by a bisection of short
transients, latch included, at the four corners of the trim search. The
decision time runs from strobe rising at the pin to the output at vdd/2
with 1 mV either side of the sample's offset. Its row is at most 10 ns,
the arrival that the controller's constraints take for cmp_i and cmp_q.
With sense low each output sees only the open gates' junctions and
overlaps.

9.6 Residual offset
~~~~~~~~~~~~~~~~~~~

The trim search runs the controller's search on the transistor operating
points of both channels. For each sample and corner it first measures each
comparator's offset with a bisection of transients, then sets each trial
word by alterparam, finds the operating point and decides against that
comparator's offset, and ends with an operating point at the final words.
The table gives the residual output offset from `make trim`, 20 samples at
each corner, every code and channel, all seven leaves extracted. These runs
are noiseless. The comparator column is the sigma of both channels'
comparators as the trim search measured them.

=======  ===================  ====================  ===================  ====================  =====================
Corner   Worst residual (mV)  Where                 Residual sigma (mV)  Largest word (units)  Comparator sigma (mV)
=======  ===================  ====================  ===================  ====================  =====================
tt       -2.78                Q, code 7, sample 11  0.97                 20                    0.675
ss_cold  -3.54                Q, code 7, sample 11  1.04                 21                    0.650
ss_hot   -2.90                Q, code 2, sample 4   1.00                 19                    0.676
ff_cold  -2.59                Q, code 2, sample 4   0.90                 22                    0.675
=======  ===================  ====================  ===================  ====================  =====================

The run took 57.0 minutes of wall time and 408 minutes of processor time
on 8 cores, its six calibrating runs on 3 samples at tt and ss_hot
included. Those runs gave gain errors within -0.454 dB, residuals within
-1.41 to +2.73 mV and words within one step of the search, and each replay
matched its run at all 1155 clocks.

The trim range row takes the untrimmed offset at the 20 dB code, in DAC
units, over the full scale left after the stage ahead's 3 mV. A sigma of
that share of at most 0.25 puts the projected 4-sigma word inside full
scale. CI judges it on 20 samples of the offset bench in `signoff run
signoff/bodpga.toml`, each from two operating points, and `make trim`
gives the same share from the trim search. The table gives both, with
four times the larger, the share of that room which 4 sigma takes.

=======  ====================  ===================  ===================  ==========
Corner   Offset bench, CI      Trim search, I       Trim search, Q       Four sigma
=======  ====================  ===================  ===================  ==========
tt       0.192                 0.192                0.152                0.77
ss_cold  0.204                 0.202                0.158                0.82
ss_hot   0.184                 0.182                0.143                0.74
ff_cold  0.210                 0.209                0.167                0.84
=======  ====================  ===================  ===================  ==========

The model adds the term that the noiseless runs leave out. It takes the DAC
step and the comparator's offset without mismatch from block benches at the
same corner, and the output noise from .noise. Its residual is a linear sum
of half a step, the comparator's offset with 3 sigma at its row's limit of
1 mV, 3 sigma of the DAC's carry at its row's limit of 0.15 step, and 3
sigma of the output noise at the decisions. A majority of three narrows a
Gaussian decision's spread by about 1.5, and flicker noise is the same in
votes 125 ns apart, so the noise term takes the white part over 1.5 and the
flicker part whole. The table gives the terms in mV at the output for the
worst code, from `signoff run signoff/bodpga.toml`, beside the worst
residual of the calibrating run of the pair at the same corner from
`signoff run signoff/bodpga_iq.toml`, all leaves extracted and without
mismatch or noise. The noise term is an estimate.

=======  =========  ==========  =========  =====  ====  ==============  ===========================
Corner   Half step  Comparator  DAC carry  Noise  Sum   Step at code 7  Residual of function_iq
=======  =========  ==========  =========  =====  ====  ==============  ===========================
tt       1.80       3.12        1.62       2.75   9.29  3.60            -1.01
ss_cold  1.99       3.17        1.79       2.75   9.71  3.98            -1.64
ss_hot   1.92       3.06        1.72       2.86   9.56  3.83            -1.21
ff_cold  1.64       3.17        1.48       2.60   8.89  3.28            +1.59
ff_hot   1.59       3.13        1.44       2.74   8.90  3.19            -1.19
=======  =========  ==========  =========  =====  ====  ==============  ===========================

The sum stays under 10 mV at every corner, with 0.29 mV to spare at
ss_cold. The output noise at the decisions is 1.01 to 1.16 mV rms white and
0.49 to 0.62 mV of flicker over the corners.

The plot shows every residual of the trim search over the samples. It is
drawn by `make offset-plot` (scripts/offset_plot.py) from the same run.

.. image:: residual_samples.png

9.7 Calibration in the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The function run ramps the supply over 1 us, releases reset at 2 us and
raises cal at 11 us, the start-up limit, with +8 mV at I's input and -5 mV
at Q's through the bench's sources and the controller running in Icarus
through d_cosim at 32 MHz. After calibration a 2 MHz tone runs at codes 0
and 7. The run prints each channel's gain error, residual offset and
words, and the trim search on the same case gives the words to compare and
the step of each code. The table gives `signoff run signoff/bodpga_iq.toml`
at every corner, all seven leaves extracted.

=======  ================  ==============  ============  ====================  ================  =========
Corner   Gain error (dB)   Residual (mV)   Worst (step)  Words I0, Q0, I7, Q7  Calibration (us)  Reversals
=======  ================  ==============  ============  ====================  ================  =========
tt       -0.132 to +0.083  -1.01 to +0.30  -0.51         7, -4, 23, -14        16.95             22
ss_cold  -0.100 to -0.008  -1.64 to +0.53  -0.53         7, -4, 21, -13        16.95             21
ss_hot   -0.361 to -0.198  -1.21 to +0.29  -0.44         7, -4, 21, -13        16.95             12
ff_cold  -0.119 to +0.253  -0.01 to +1.59  +0.49         8, -5, 25 (26), -16   16.95             12
ff_hot   -0.135 to +0.083  -1.19 to +0.19  -0.38         8, -5, 26, -16        16.95             16
=======  ================  ==============  ============  ====================  ================  =========

A word in brackets is the trim search's, where the two differ. Every run
took 543 clocks from cal to ready, and its replay matched the run's pins at
all 1155 clocks.

The recalibration run starts from the settled pair with the same input
offsets, every word at zero after reset. It raises recal at code 7, steps
gain to code 0 and raises recal again, so each request searches one code
from zero. The table gives the same run.

=======  =========  ==============  ============  ====================  =========
Corner   Time (us)  Residual (mV)   Worst (step)  Words I7, Q7, I0, Q0  Reversals
=======  =========  ==============  ============  ====================  =========
tt       1.955      -1.06 to +0.33  -0.52         23, -14, 7, -4        5
ss_cold  1.955      -1.55 to +0.48  -0.51         21, -13, 7, -4        6
ss_hot   1.955      -1.13 to +0.23  -0.42         21, -13, 7, -4        1
ff_cold  1.955      -0.02 to +1.69  +0.52         25 (26), -16, 8, -5   4
ff_hot   1.955      -1.11 to +0.22  -0.35         26, -16, 8, -5        4
=======  =========  ==============  ============  ====================  =========

Each request took 63 clocks from recal to ready, and each replay matched
its run at all 192 clocks.

Each co-simulated run also counts the time reversals that the Icarus shim
reports when ngspice rejects a step after a digital event, and replays the
controller in Icarus alone on the decisions read from the run. A replay
that differs from the run's pins at any clock fails the run.

The start-up row runs from the end of a 1 us supply ramp until vbn and
vref stay within 1 mV and each output's common mode within 2 mV of its
final value. The table gives the same run.

=======  ========  =========  ==================  ==================  ============
Corner   vbn (us)  vref (us)  Common mode I (us)  Common mode Q (us)  Settled (us)
=======  ========  =========  ==================  ==================  ============
tt       1.066     0.392      0.984               0.984               1.066
ss_cold  1.055     0.567      0.985               0.985               1.055
ss_hot   1.241     0.428      1.156               1.156               1.241
ff_cold  0.908     0.419      0.832               0.832               0.908
ff_hot   1.069     0.390      0.957               0.957               1.069
=======  ========  =========  ==================  ==================  ============

The trim search with mismatch runs in CI on 4 samples at ss_hot and
ff_cold, every code and channel, and over 20 samples at four corners in
`make trim` (section 9.6). On the 4 samples the worst residual is
-2.90 mV at ss_hot, sample 4, and -2.59 mV at ff_cold, sample 4,
against 10 mV.

The controller's planted fault samples each decision on the edge that
raises strobe instead of the one that ends it. In the same run the
recal_steps_tt row caught it, with residuals from -14.3 to +27.4 steps at
tt against 0.6.

9.8 Logic
~~~~~~~~~

The controller has a self-checking bench around a behavioural model of the
channels, with a seeded offset per code and channel and a comparator with
offset and noise of 0.3 step, and a reset test in Icarus that fails on any
unknown output. The bench skews the bits of gain and lets the first
flip-flop resolve either way on a change near an edge, changes cal and
recal at random phases, releases reset near an edge and raises cal again
after ready. flow/run.sh runs the kit's stock OpenROAD flow for sky130hd at
32 MHz with a 5% derate, with cal, recal and gain constrained as
asynchronous into their synchronisers and cmp_i and cmp_q arriving 10 ns
after the clock, the comparator's decision time. The table gives `signoff
run signoff/bodpga_dcoc.toml`.

==============================================================  ==============  ============
Row                                                             Limit           Figure
==============================================================  ==============  ============
Failed checks of the bench, 21 calibrations, 50 recalibrations  0               0
Clocks from cal rising to ready, nine codes                     at most 640     543
Clocks from recal rising to ready, one code                     at most 64      63
Clocks from gain's last bit to the code and word on the pins    at most 5       5
Unknown outputs of the reset test                               0               0
Setup slack, ss 100 C 1.60 V (ns)                               at least 0      4.847
Hold slack, ss 100 C 1.60 V (ns)                                at least 0      1.116
Setup slack, ff -40 C 1.95 V (ns)                               at least 0      4.851
Hold slack, ff -40 C 1.95 V (ns)                                at least 0      0.193
Router's violations after its last pass                         0               0
KLayout DRC of the final GDS                                    0               0
Standard cell area, taps included (um2)                         at most 20000   12762
==============================================================  ==============  ============

The bench ran 3175 gain changes with skewed bits. In the same run the
logic_failures row caught dcoc_round_wrap.patch with 1925 failed checks.

10 Reproducing the tables
-------------------------

Each table above comes from one command on a clone with the kit and tools
of the README. The commands are listed below.

==================================  =============================================================
Tables                              Command
==================================  =============================================================
sections 3, 4, 6.3, 6.4 and 6.5     `signoff run signoff/bodpga.toml`, then `make tables`
section 5                           `make curves`
section 7                           `signoff run signoff/bodpga_input.toml` and the other six
section 8.3                         `signoff run signoff/bodpga_iq.toml`
section 8.4                         `signoff run signoff/bodpga_iq.toml`, then `make irr-plot`
section 9.4                         `signoff run signoff/bodpga_dac.toml`
section 9.5                         `signoff run signoff/bodpga_cmp.toml`
section 9.6, search over samples    `make trim`, then `make offset-plot`
section 9.6, model terms            `signoff run signoff/bodpga.toml`
section 9.7                         `signoff run signoff/bodpga_iq.toml`
section 9.8                         `signoff run signoff/bodpga_dcoc.toml`
==================================  =============================================================

`make tables` prints the tables of sections 3, 4 and 6 with
scripts/datasheet_tables.py from the run folder build/signoff/bodpga.
