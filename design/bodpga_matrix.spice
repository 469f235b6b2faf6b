* ----------------------------------------------------------------------------
* bodpga_matrix.spice : load matrix of switched differential shunts
* ----------------------------------------------------------------------------

.subckt bodpga_matrix vdd vss outp outn load0 load1 load2 load3

* ----------------------------------------------------------------------------
* Bit inverters
* ----------------------------------------------------------------------------
XI0_nmos load0_bar load0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ static gate drive only
XI0_pmos load0_bar load0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ twice nMOS for a mid threshold
XI1_nmos load1_bar load1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ static gate drive only
XI1_pmos load1_bar load1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ twice nMOS for a mid threshold
XI2_nmos load2_bar load2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ static gate drive only
XI2_pmos load2_bar load2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ twice nMOS for a mid threshold
XI3_nmos load3_bar load3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ static gate drive only
XI3_pmos load3_bar load3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ twice nMOS for a mid threshold

* ----------------------------------------------------------------------------
* Transmission gates
* ----------------------------------------------------------------------------
* At ss_cold the gates rest at 0.81 V, where body effect holds the nMOS
* about 0.1 V below threshold and turns the pMOS off. Size the nMOS for
* that corner, and keep the output common mode from rising above vdd/2,
* since the on-resistance there triples for every 40 mV.
XT0_nmos tg0p load0     tg0n vss sky130_fd_pr__nfet_01v8 w=64  l=0.15 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ 5 % of shunt at ss_cold
XT0_pmos tg0p load0_bar tg0n vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 as=4.64  ad=4.64  ps=32.58  pd=32.58  $ quarter of nMOS, weak at mid-rail
XT1_nmos tg1p load1     tg1n vss sky130_fd_pr__nfet_01v8 w=88  l=0.15 as=25.52 ad=25.52 ps=176.58 pd=176.58 $ 5 % of shunt at ss_cold
XT1_pmos tg1p load1_bar tg1n vdd sky130_fd_pr__pfet_01v8 w=22  l=0.15 as=6.38  ad=6.38  ps=44.58  pd=44.58  $ quarter of nMOS, weak at mid-rail
XT2_nmos tg2p load2     tg2n vss sky130_fd_pr__nfet_01v8 w=116 l=0.15 as=33.64 ad=33.64 ps=232.58 pd=232.58 $ 5 % of shunt at ss_cold
XT2_pmos tg2p load2_bar tg2n vdd sky130_fd_pr__pfet_01v8 w=29  l=0.15 as=8.41  ad=8.41  ps=58.58  pd=58.58  $ quarter of nMOS, weak at mid-rail
XT3_nmos tg3p load3     tg3n vss sky130_fd_pr__nfet_01v8 w=56  l=0.15 as=16.24 ad=16.24 ps=112.58 pd=112.58 $ 12.5 % of shunt at ss_cold
XT3_pmos tg3p load3_bar tg3n vdd sky130_fd_pr__pfet_01v8 w=14  l=0.15 as=4.06  ad=4.06  ps=28.58  pd=28.58  $ quarter of nMOS, weak at mid-rail

* ----------------------------------------------------------------------------
* Shunt for load0, 27.0 kOhm in 8 2/3 units per half
* ----------------------------------------------------------------------------
XR0p_0   outp   r0p_0  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0p_1   r0p_0  r0p_1  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0p_2   r0p_1  r0p_2  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0p_3   r0p_2  r0p_3  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0p_4   r0p_3  r0p_4  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0p_5   r0p_4  r0p_5  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0p_6   r0p_5  r0p_6  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0p_7   r0p_6  r0p_7  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0p_8   r0p_7  tg0p   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, one unit
XR0p_9   r0p_7  r0p_8  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, two units
XR0p_10  r0p_8  tg0p   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, two units
XR0n_0   outn   r0n_0  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0n_1   r0n_0  r0n_1  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0n_2   r0n_1  r0n_2  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0n_3   r0n_2  r0n_3  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0n_4   r0n_3  r0n_4  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0n_5   r0n_4  r0n_5  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0n_6   r0n_5  r0n_6  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0n_7   r0n_6  r0n_7  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR0n_8   r0n_7  tg0n   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, one unit
XR0n_9   r0n_7  r0n_8  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, two units
XR0n_10  r0n_8  tg0n   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, two units

* ----------------------------------------------------------------------------
* Shunt for load1, 20.2 kOhm in 6 1/2 units per half
* ----------------------------------------------------------------------------
XR1p_0   outp   r1p_0  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1p_1   r1p_0  r1p_1  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1p_2   r1p_1  r1p_2  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1p_3   r1p_2  r1p_3  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1p_4   r1p_3  r1p_4  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1p_5   r1p_4  r1p_5  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1p_6   r1p_5  tg1p   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/2 trim
XR1p_7   r1p_5  tg1p   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/2 trim
XR1n_0   outn   r1n_0  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1n_1   r1n_0  r1n_1  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1n_2   r1n_1  r1n_2  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1n_3   r1n_2  r1n_3  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1n_4   r1n_3  r1n_4  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1n_5   r1n_4  r1n_5  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR1n_6   r1n_5  tg1n   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/2 trim
XR1n_7   r1n_5  tg1n   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/2 trim

* ----------------------------------------------------------------------------
* Shunt for load2, 15.2 kOhm in 4 5/6 units per half
* ----------------------------------------------------------------------------
XR2p_0   outp   r2p_0  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR2p_1   r2p_0  r2p_1  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR2p_2   r2p_1  r2p_2  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR2p_3   r2p_2  r2p_3  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR2p_4   r2p_3  r2p_4  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/2 trim
XR2p_5   r2p_3  r2p_4  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/2 trim
XR2p_6   r2p_4  tg2p   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/3 trim
XR2p_7   r2p_4  tg2p   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/3 trim
XR2p_8   r2p_4  tg2p   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/3 trim
XR2n_0   outn   r2n_0  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR2n_1   r2n_0  r2n_1  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR2n_2   r2n_1  r2n_2  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR2n_3   r2n_2  r2n_3  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR2n_4   r2n_3  r2n_4  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/2 trim
XR2n_5   r2n_3  r2n_4  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/2 trim
XR2n_6   r2n_4  tg2n   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/3 trim
XR2n_7   r2n_4  tg2n   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/3 trim
XR2n_8   r2n_4  tg2n   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 1/3 trim

* ----------------------------------------------------------------------------
* Shunt for load3, 11.4 kOhm in 3 2/3 units per half
* ----------------------------------------------------------------------------
XR3p_0   outp   r3p_0  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR3p_1   r3p_0  r3p_1  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR3p_2   r3p_1  r3p_2  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR3p_3   r3p_2  tg3p   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, one unit
XR3p_4   r3p_2  r3p_3  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, two units
XR3p_5   r3p_3  tg3p   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, two units
XR3n_0   outn   r3n_0  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR3n_1   r3n_0  r3n_1  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR3n_2   r3n_1  r3n_2  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ unit segment
XR3n_3   r3n_2  tg3n   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, one unit
XR3n_4   r3n_2  r3n_3  vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, two units
XR3n_5   r3n_3  tg3n   vss sky130_fd_pr__res_high_po w=1 l=3.6   $ 2/3 trim, two units

.ends bodpga_matrix
