* ----------------------------------------------------------------------------
* bodpga_cmp.spice : offset comparator on the channel outputs
* ----------------------------------------------------------------------------

.subckt bodpga_cmp vdd vss outp outn sense clk out

* ----------------------------------------------------------------------------
* Gate enable
* ----------------------------------------------------------------------------
* The gates close while sense is high and clk is low, and open within two
* gate delays of clk rising, ahead of the tail switch at four. The pair then
* decides on the charge that its gates hold: closed gates would carry the
* tail's kick through their mismatched resistance, tens of mV of offset.
XS_nmos   sense_b sense   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ static gate drive only
XS_pmos   sense_b sense   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ twice nMOS for a mid threshold

XE1_nmos  en      sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ NOR
XE2_nmos  en      clk     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ NOR, opens the gates on clk
XE1_pmos  en_s    sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   $ NOR, series pair
XE2_pmos  en      clk     en_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   $ NOR, series pair
XF_nmos   en_b    en      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ drives two pMOS gates
XF_pmos   en_b    en      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ twice nMOS for a mid threshold

* ----------------------------------------------------------------------------
* Transmission gates to the latch inputs
* ----------------------------------------------------------------------------
* Both devices are lvt: at 0.81 V and -40 C a regular pMOS is off and a
* regular nMOS near its threshold. Together they settle the pair's gates,
* about 0.5 pF with the hold capacitors, well within one clock low. An open
* gate adds only its junctions and overlaps to each output (R10).
XTp_nmos  outp en   inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ 19 kOhm at ss_cold
XTp_pmos  outp en_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ 27 kOhm at ss_cold, lvt minimum L
XTn_nmos  outn en   inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ 19 kOhm at ss_cold
XTn_pmos  outn en_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ 27 kOhm at ss_cold, lvt minimum L

* With sense low the latch inputs are pulled to vss. The input pair is then
* off, so a clock edge draws no current and leaves the decision held.
XKp  inp sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ clamp, minimum
XKn  inn sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ clamp, minimum

* The tail's fall kicks the floating gates down through the pair's Cgs,
* which slows the pair. Each gate gets a MIM capacitor to halve that drop.
XCp  inp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 0.29 pF hold capacitor
XCn  inn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 0.29 pF hold capacitor

* ----------------------------------------------------------------------------
* Clock chain
* ----------------------------------------------------------------------------
XC0_nmos  clk_b  clk    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ light load on the kit inverter
XC0_pmos  clk_b  clk    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ twice nMOS for a mid threshold
XC1_nmos  clk_d  clk_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ delay
XC1_pmos  clk_d  clk_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ delay
XC2_nmos  clk_db clk_d  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ taper
XC2_pmos  clk_db clk_d  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   $ taper
XC3_nmos  clk_i  clk_db vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58   ad=0.58   ps=4.58 pd=4.58   $ drives the tail and four resets
XC3_pmos  clk_i  clk_db vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16   ad=1.16   ps=8.58 pd=8.58   $ twice nMOS for a mid threshold

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* Avt of nfet_01v8 is 3.4 mV um, so 64 um2 a side gives the pair 0.59 mV
* of the 1 mV sigma. Eight fingers a side, each its own mismatch draw;
* L of 0.5 um gives the current to decide within 6 ns at ss_cold.
XM1_0  xp  inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM1_1  xp  inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM1_2  xp  inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM1_3  xp  inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM1_4  xp  inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM1_5  xp  inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM1_6  xp  inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM1_7  xp  inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM2_0  xn  inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM2_1  xn  inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM2_2  xn  inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM2_3  xn  inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM2_4  xn  inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM2_5  xn  inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM2_6  xn  inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XM2_7  xn  inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ offset, 64 um2 a side
XMtail tail clk_i vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ switch, L of 0.5 um for low leakage

XM3  lp ln xp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ latch, 4 um2 for 0.2 mV at the input
XM4  ln lp xn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ latch, 4 um2 for 0.2 mV at the input
XM5  lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ latch, short for fast regeneration
XM6  ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ latch, short for fast regeneration

XR1  lp clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ reset, within a few ns
XR2  ln clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ reset, within a few ns
XR3  xp clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ reset, clears the pair's drains
XR4  xn clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ reset, clears the pair's drains

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
* A NAND input's capacitance follows the SR latch's state, which on lp and
* ln would favour the last decision by about a millivolt. Two inverters a
* side keep that load off the latch nodes and keep the NAND's polarity.
XD1p_nmos  lp_b    lp    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ light load on lp
XD1p_pmos  lp_b    lp    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ twice nMOS for a mid threshold
XD2p_nmos  set_n   lp_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ drives one NAND input
XD2p_pmos  set_n   lp_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ twice nMOS for a mid threshold
XD1n_nmos  ln_b    ln    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ light load on ln
XD1n_pmos  ln_b    ln    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ twice nMOS for a mid threshold
XD2n_nmos  reset_n ln_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ drives one NAND input
XD2n_pmos  reset_n ln_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ twice nMOS for a mid threshold

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* lp falls when outp is above outn, which sets q.
XA1_p   q   set_n   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ NAND
XA2_p   q   qb      vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ NAND
XA1_n   q   set_n   a_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ NAND, series pair
XA2_n   a_s qb      vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ NAND, series pair
XB1_p   qb  reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ NAND
XB2_p   qb  q       vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ NAND
XB1_n   qb  reset_n b_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ NAND, series pair
XB2_n   b_s q       vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ NAND, series pair

XO_nmos  out qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88   $ kit inv_1 strength
XO_pmos  out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 as=0.377  ad=0.377  ps=3.18 pd=3.18   $ twice nMOS for a mid threshold

.ends bodpga_cmp
