* ----------------------------------------------------------------------------
* bodpga_output.spice : boost devices, N=4 copy stage and loads
* ----------------------------------------------------------------------------

.subckt bodpga_output vdd vss inp inn a_p a_n s_p s_n outp outn pgate d_p d_n

* ----------------------------------------------------------------------------
* M6 boost devices, two 25 uA units per side
* ----------------------------------------------------------------------------
* 2 uA/sq keeps Vdsat near 0.12 V for the 0.3 V at node S, and L of 1 um
* halves their flicker noise, which leads the input noise at 2 MHz.
XM6p_0   s_p  a_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM6p_1   s_p  a_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM6n_0   s_n  a_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM6n_1   s_n  a_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58

* ----------------------------------------------------------------------------
* M14 copies, eight units per side for N = 4
* ----------------------------------------------------------------------------
* Same unit as M6, so N is a count of devices.
XM14p_0  d_p  a_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14p_1  d_p  a_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14p_2  d_p  a_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14p_3  d_p  a_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14p_4  d_p  a_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14p_5  d_p  a_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14p_6  d_p  a_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14p_7  d_p  a_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14n_0  d_n  a_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14n_1  d_n  a_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14n_2  d_n  a_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14n_3  d_n  a_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14n_4  d_n  a_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14n_5  d_n  a_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14n_6  d_n  a_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XM14n_7  d_n  a_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58

* ----------------------------------------------------------------------------
* Mc cascodes, gate on the same side's input
* ----------------------------------------------------------------------------
* M1's unit, eight per side, so VGS matches M1 and d sits at node S.
XMcp_0   outp inp d_p vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcp_1   outp inp d_p vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcp_2   outp inp d_p vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcp_3   outp inp d_p vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcp_4   outp inp d_p vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcp_5   outp inp d_p vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcp_6   outp inp d_p vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcp_7   outp inp d_p vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcn_0   outn inn d_n vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcn_1   outn inn d_n vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcn_2   outn inn d_n vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcn_3   outn inn d_n vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcn_4   outn inn d_n vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcn_5   outn inn d_n vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcn_6   outn inn d_n vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XMcn_7   outn inn d_n vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58

* ----------------------------------------------------------------------------
* RL, 4.5 units to vdd
* ----------------------------------------------------------------------------
* 7 kOhm with Rcm and the sources gives RL,eff near 4.7 kOhm for 2.7 pF.
* Two parallel strings of nine units halve the mismatch of 4 1/2 units.
XRLp_0_0 vdd      rlp_0_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_0_1 rlp_0_0  rlp_0_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_0_2 rlp_0_1  rlp_0_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_0_3 rlp_0_2  rlp_0_3  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_0_4 rlp_0_3  rlp_0_4  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_0_5 rlp_0_4  rlp_0_5  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_0_6 rlp_0_5  rlp_0_6  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_0_7 rlp_0_6  rlp_0_7  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_0_8 rlp_0_7  outp     vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_1_0 vdd      rlp_1_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_1_1 rlp_1_0  rlp_1_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_1_2 rlp_1_1  rlp_1_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_1_3 rlp_1_2  rlp_1_3  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_1_4 rlp_1_3  rlp_1_4  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_1_5 rlp_1_4  rlp_1_5  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_1_6 rlp_1_5  rlp_1_6  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_1_7 rlp_1_6  rlp_1_7  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLp_1_8 rlp_1_7  outp     vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_0_0 vdd      rln_0_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_0_1 rln_0_0  rln_0_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_0_2 rln_0_1  rln_0_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_0_3 rln_0_2  rln_0_3  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_0_4 rln_0_3  rln_0_4  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_0_5 rln_0_4  rln_0_5  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_0_6 rln_0_5  rln_0_6  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_0_7 rln_0_6  rln_0_7  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_0_8 rln_0_7  outn     vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_1_0 vdd      rln_1_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_1_1 rln_1_0  rln_1_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_1_2 rln_1_1  rln_1_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_1_3 rln_1_2  rln_1_3  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_1_4 rln_1_3  rln_1_4  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_1_5 rln_1_4  rln_1_5  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_1_6 rln_1_5  rln_1_6  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_1_7 rln_1_6  rln_1_7  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRLn_1_8 rln_1_7  outn     vss sky130_fd_pr__res_high_po w=1 l=3.6

* ----------------------------------------------------------------------------
* Output current sources
* ----------------------------------------------------------------------------
* Two units of degeneration make the common-mode loop gain a resistor ratio.
XRDp_0   vdd   rdp_0 vss sky130_fd_pr__res_high_po w=1 l=3.6
XRDp_1   rdp_0 sp_p  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRDn_0   vdd   rdn_0 vss sky130_fd_pr__res_high_po w=1 l=3.6
XRDn_1   rdn_0 sp_n  vss sky130_fd_pr__res_high_po w=1 l=3.6
* Four wide lvt units per side hold VSG low, so pgate stays in the OTA range
XMPp_0   outp pgate sp_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPp_1   outp pgate sp_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPp_2   outp pgate sp_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPp_3   outp pgate sp_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPn_0   outn pgate sp_n vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPn_1   outn pgate sp_n vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPn_2   outn pgate sp_n vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPn_3   outn pgate sp_n vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

.ends bodpga_output
