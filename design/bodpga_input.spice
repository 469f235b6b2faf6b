* ----------------------------------------------------------------------------
* bodpga_input.spice : gm-boosted input pair with switched degeneration
* ----------------------------------------------------------------------------

.subckt bodpga_input vdd vss inp inn a_p a_n s_p s_n vbp degen

* ----------------------------------------------------------------------------
* Input pair M1
* ----------------------------------------------------------------------------
* Bulk at vss, so node S follows the input by 1/n and RS is sized for it.
* Two units per side at 0.5 uA/sq keep M1 in weak inversion for a low VGS.
XM1p_0 a_p inp s_p vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XM1p_1 a_p inp s_p vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XM1n_0 a_n inn s_n vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
XM1n_1 a_n inn s_n vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58

* ----------------------------------------------------------------------------
* IB sources, five 10 uA units per side
* ----------------------------------------------------------------------------
* lvt units need little VSG, so node A keeps them saturated at ss_cold.
* Each unit is two 4 um fingers, as drawn and as the bias diode.
XMBp_0 a_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBp_1 a_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBp_2 a_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBp_3 a_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBp_4 a_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBp_5 a_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBp_6 a_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBp_7 a_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBp_8 a_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBp_9 a_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBn_0 a_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBn_1 a_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBn_2 a_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBn_3 a_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBn_4 a_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBn_5 a_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBn_6 a_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBn_7 a_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBn_8 a_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMBn_9 a_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ----------------------------------------------------------------------------
* Degeneration RS in three segments
* ----------------------------------------------------------------------------
* Unit segment w=1 l=3.6 is the one resistor of the whole core. Each
* outer segment is one unit made of 4 x 4 units, because at the 20 dB code
* it is all of RS and a single unit set most of the I/Q gain difference.
XRAp_0_0 s_p    rap_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_0_1 s_p    rap_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_0_2 s_p    rap_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_0_3 s_p    rap_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_1_0 rap_0  rap_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_1_1 rap_0  rap_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_1_2 rap_0  rap_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_1_3 rap_0  rap_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_2_0 rap_1  rap_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_2_1 rap_1  rap_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_2_2 rap_1  rap_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_2_3 rap_1  rap_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_3_0 rap_2  x_p    vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_3_1 rap_2  x_p    vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_3_2 rap_2  x_p    vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAp_3_3 rap_2  x_p    vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_0_0 x_n    ran_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_0_1 x_n    ran_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_0_2 x_n    ran_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_0_3 x_n    ran_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_1_0 ran_0  ran_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_1_1 ran_0  ran_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_1_2 ran_0  ran_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_1_3 ran_0  ran_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_2_0 ran_1  ran_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_2_1 ran_1  ran_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_2_2 ran_1  ran_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_2_3 ran_1  ran_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_3_0 ran_2  s_n    vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_3_1 ran_2  s_n    vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_3_2 ran_2  s_n    vss sky130_fd_pr__res_high_po w=1 l=3.6
XRAn_3_3 ran_2  s_n    vss sky130_fd_pr__res_high_po w=1 l=3.6
* Middle segment of 4 1/2 units sets the 10 dB step, switch included.
XRM_0  x_p  m_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRM_1  m_0  m_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRM_2  m_1  m_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRM_3  m_2  m_3  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRM_4  m_3  x_n  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRM_5  m_3  x_n  vss sky130_fd_pr__res_high_po w=1 l=3.6

* ----------------------------------------------------------------------------
* Degeneration switch
* ----------------------------------------------------------------------------
* Wide switch at node S level, about 1% of RS low at tt. Four 5 um
* fingers as drawn, since 5 um falls in another W bin of the model than 20.
XMS_0  x_p  degen_b x_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMS_1  x_p  degen_b x_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMS_2  x_p  degen_b x_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMS_3  x_p  degen_b x_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
* Inverter for the static bit
XMIn   degen_b degen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMIp   degen_b degen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends bodpga_input
