* ----------------------------------------------------------------------------
* bodpga_dac.spice : trim current sinks, sign and six binary bits
* ----------------------------------------------------------------------------

.subckt bodpga_dac vdd vss d_p d_n vbn sgn half mag0 mag1 mag2 mag3 mag4 mag5

* ----------------------------------------------------------------------------
* Sign inverter
* ----------------------------------------------------------------------------
XI_nmos  sgn_bar sgn     vss     vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29   ad=0.29   ps=2.58  pd=2.58  $ static gate drive only
XI_pmos  sgn_bar sgn     vdd     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 as=0.58   ad=0.58   ps=4.58  pd=4.58  $ twice nMOS for a mid threshold

* ----------------------------------------------------------------------------
* Sign steering
* ----------------------------------------------------------------------------
* The whole selected current, 47.6 uA at full scale, passes one of these.
XSP      d_p     sgn     sum     vss sky130_fd_pr__nfet_01v8     w=4    l=0.15 as=1.16   ad=1.16   ps=8.58  pd=8.58  $ about 10 mV at full scale
XSN      d_n     sgn_bar sum     vss sky130_fd_pr__nfet_01v8     w=4    l=0.15 as=1.16   ad=1.16   ps=8.58  pd=8.58  $ about 10 mV at full scale

* ----------------------------------------------------------------------------
* Unit sinks and their switches
* ----------------------------------------------------------------------------
* The unit mirrors the bias diode (16/2 at 10 uA) into 0.75 uA, and L of
* 5.5 holds that ratio within 6% over the corners. Its 15.7 um2 of gate
* gives a current sigma near 1.4%, so the major carry, 32 units against
* 31, has a DNL sigma near sqrt(63) x 1.4% = 0.11 step.
* Each unit has its own switch, so every unit drops the same few mV and
* the groups stay exact counts of units. L of 0.5 keeps the off switches
* at pA at ff_hot, where the core runs at word zero.
* The units keep 150 mV over vdsat at full scale with d_p at 0.257 V
* (ss_cold). Their gates and the dummies' below load vbn with about 9 pF
* a DAC at word zero.

* mag0, 1 unit
XS0_0    sum     mag0    u0_0    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU0_0    u0_0    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* mag1, 2 units
XS1_0    sum     mag1    u1_0    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU1_0    u1_0    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS1_1    sum     mag1    u1_1    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU1_1    u1_1    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* mag2, 4 units
XS2_0    sum     mag2    u2_0    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU2_0    u2_0    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS2_1    sum     mag2    u2_1    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU2_1    u2_1    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS2_2    sum     mag2    u2_2    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU2_2    u2_2    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS2_3    sum     mag2    u2_3    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU2_3    u2_3    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* mag3, 8 units
XS3_0    sum     mag3    u3_0    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_0    u3_0    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_1    sum     mag3    u3_1    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_1    u3_1    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_2    sum     mag3    u3_2    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_2    u3_2    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_3    sum     mag3    u3_3    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_3    u3_3    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_4    sum     mag3    u3_4    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_4    u3_4    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_5    sum     mag3    u3_5    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_5    u3_5    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_6    sum     mag3    u3_6    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_6    u3_6    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_7    sum     mag3    u3_7    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_7    u3_7    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* mag4, 16 units
XS4_0    sum     mag4    u4_0    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_0    u4_0    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_1    sum     mag4    u4_1    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_1    u4_1    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_2    sum     mag4    u4_2    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_2    u4_2    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_3    sum     mag4    u4_3    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_3    u4_3    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_4    sum     mag4    u4_4    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_4    u4_4    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_5    sum     mag4    u4_5    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_5    u4_5    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_6    sum     mag4    u4_6    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_6    u4_6    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_7    sum     mag4    u4_7    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_7    u4_7    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_8    sum     mag4    u4_8    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_8    u4_8    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_9    sum     mag4    u4_9    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_9    u4_9    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_10   sum     mag4    u4_10   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_10   u4_10   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_11   sum     mag4    u4_11   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_11   u4_11   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_12   sum     mag4    u4_12   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_12   u4_12   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_13   sum     mag4    u4_13   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_13   u4_13   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_14   sum     mag4    u4_14   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_14   u4_14   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_15   sum     mag4    u4_15   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_15   u4_15   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* mag5, 32 units
XS5_0    sum     mag5    u5_0    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_0    u5_0    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_1    sum     mag5    u5_1    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_1    u5_1    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_2    sum     mag5    u5_2    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_2    u5_2    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_3    sum     mag5    u5_3    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_3    u5_3    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_4    sum     mag5    u5_4    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_4    u5_4    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_5    sum     mag5    u5_5    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_5    u5_5    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_6    sum     mag5    u5_6    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_6    u5_6    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_7    sum     mag5    u5_7    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_7    u5_7    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_8    sum     mag5    u5_8    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_8    u5_8    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_9    sum     mag5    u5_9    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_9    u5_9    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_10   sum     mag5    u5_10   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_10   u5_10   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_11   sum     mag5    u5_11   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_11   u5_11   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_12   sum     mag5    u5_12   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_12   u5_12   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_13   sum     mag5    u5_13   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_13   u5_13   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_14   sum     mag5    u5_14   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_14   u5_14   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_15   sum     mag5    u5_15   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_15   u5_15   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_16   sum     mag5    u5_16   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_16   u5_16   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_17   sum     mag5    u5_17   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_17   u5_17   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_18   sum     mag5    u5_18   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_18   u5_18   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_19   sum     mag5    u5_19   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_19   u5_19   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_20   sum     mag5    u5_20   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_20   u5_20   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_21   sum     mag5    u5_21   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_21   u5_21   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_22   sum     mag5    u5_22   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_22   u5_22   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_23   sum     mag5    u5_23   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_23   u5_23   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_24   sum     mag5    u5_24   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_24   u5_24   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_25   sum     mag5    u5_25   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_25   u5_25   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_26   sum     mag5    u5_26   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_26   u5_26   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_27   sum     mag5    u5_27   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_27   u5_27   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_28   sum     mag5    u5_28   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_28   u5_28   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_29   sum     mag5    u5_29   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_29   u5_29   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_30   sum     mag5    u5_30   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_30   u5_30   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_31   sum     mag5    u5_31   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_31   u5_31   vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* ----------------------------------------------------------------------------
* Half unit for the rounding step
* ----------------------------------------------------------------------------
* Two units in series make a unit of twice the length, half the current.
XSH      sum     half    uh_0    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XUH_0    uh_0    vbn     uh_1    vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ upper half of 2L
XUH_1    uh_1    vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ lower half of 2L

* ----------------------------------------------------------------------------
* Dummies of the drawn array
* ----------------------------------------------------------------------------
* The drawing ends each of its six rows with a dummy unit at both ends and
* fills the seven free places of its grid, 19 in all, with gates on vbn as
* the units' and both strips on vss. They carry no current and add their
* gate capacitance to vbn.
XDE_0    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_1    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_2    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_3    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_4    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_5    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_6    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_7    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_8    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_9    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_10   vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_11   vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDF_0    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_1    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_2    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_3    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_4    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_5    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_6    vss     vbn     vss     vss sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place

.ends bodpga_dac
