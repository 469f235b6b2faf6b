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
* At ss_cold the TG nodes rest at 0.81 V, where body effect holds a regular
* nMOS near threshold and turns the pMOS off. An lvt nMOS keeps its overdrive
* there at a sixth of the width, and every off TG loads the outputs at code 7.
* Fingers are listed as drawn, so schematic and layout share a model W bin.
* The output common mode must stay near vdd/2, where the nMOS is sized.
XT0_nmos_0  tg0p load0     tg0n vss sky130_fd_pr__nfet_01v8_lvt  w=4.25 l=0.35 as=1.2325 ad=1.2325 ps=9.08 pd=9.08 $ finger of 8.5 um, shunt/20 at ss_cold
XT0_nmos_1  tg0p load0     tg0n vss sky130_fd_pr__nfet_01v8_lvt  w=4.25 l=0.35 as=1.2325 ad=1.2325 ps=9.08 pd=9.08 $ finger of 8.5 um, shunt/20 at ss_cold
XT0_pmos_0  tg0p load0_bar tg0n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT0_pmos_1  tg0p load0_bar tg0n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT1_nmos_0  tg1p load1     tg1n vss sky130_fd_pr__nfet_01v8_lvt  w=3.7  l=0.35 as=1.073  ad=1.073  ps=7.98 pd=7.98 $ finger of 11.1 um, shunt/20 at ss_cold
XT1_nmos_1  tg1p load1     tg1n vss sky130_fd_pr__nfet_01v8_lvt  w=3.7  l=0.35 as=1.073  ad=1.073  ps=7.98 pd=7.98 $ finger of 11.1 um, shunt/20 at ss_cold
XT1_nmos_2  tg1p load1     tg1n vss sky130_fd_pr__nfet_01v8_lvt  w=3.7  l=0.35 as=1.073  ad=1.073  ps=7.98 pd=7.98 $ finger of 11.1 um, shunt/20 at ss_cold
XT1_pmos_0  tg1p load1_bar tg1n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT1_pmos_1  tg1p load1_bar tg1n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT1_pmos_2  tg1p load1_bar tg1n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT2_nmos_0  tg2p load2     tg2n vss sky130_fd_pr__nfet_01v8_lvt  w=3.75 l=0.35 as=1.0875 ad=1.0875 ps=8.08 pd=8.08 $ finger of 15 um, shunt/20 at ss_cold
XT2_nmos_1  tg2p load2     tg2n vss sky130_fd_pr__nfet_01v8_lvt  w=3.75 l=0.35 as=1.0875 ad=1.0875 ps=8.08 pd=8.08 $ finger of 15 um, shunt/20 at ss_cold
XT2_nmos_2  tg2p load2     tg2n vss sky130_fd_pr__nfet_01v8_lvt  w=3.75 l=0.35 as=1.0875 ad=1.0875 ps=8.08 pd=8.08 $ finger of 15 um, shunt/20 at ss_cold
XT2_nmos_3  tg2p load2     tg2n vss sky130_fd_pr__nfet_01v8_lvt  w=3.75 l=0.35 as=1.0875 ad=1.0875 ps=8.08 pd=8.08 $ finger of 15 um, shunt/20 at ss_cold
XT2_pmos_0  tg2p load2_bar tg2n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT2_pmos_1  tg2p load2_bar tg2n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT2_pmos_2  tg2p load2_bar tg2n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT2_pmos_3  tg2p load2_bar tg2n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT3_nmos_0  tg3p load3     tg3n vss sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.35 as=1.16   ad=1.16   ps=8.58 pd=8.58 $ finger of 20 um, shunt/20 at ss_cold
XT3_nmos_1  tg3p load3     tg3n vss sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.35 as=1.16   ad=1.16   ps=8.58 pd=8.58 $ finger of 20 um, shunt/20 at ss_cold
XT3_nmos_2  tg3p load3     tg3n vss sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.35 as=1.16   ad=1.16   ps=8.58 pd=8.58 $ finger of 20 um, shunt/20 at ss_cold
XT3_nmos_3  tg3p load3     tg3n vss sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.35 as=1.16   ad=1.16   ps=8.58 pd=8.58 $ finger of 20 um, shunt/20 at ss_cold
XT3_nmos_4  tg3p load3     tg3n vss sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.35 as=1.16   ad=1.16   ps=8.58 pd=8.58 $ finger of 20 um, shunt/20 at ss_cold
XT3_pmos_0  tg3p load3_bar tg3n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT3_pmos_1  tg3p load3_bar tg3n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT3_pmos_2  tg3p load3_bar tg3n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT3_pmos_3  tg3p load3_bar tg3n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger
XT3_pmos_4  tg3p load3_bar tg3n vdd sky130_fd_pr__pfet_01v8      w=1.2  l=0.35 as=0.348  ad=0.348  ps=2.98 pd=2.98 $ weak at mid-rail, one per finger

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
