* ----------------------------------------------------------------------------
* bodpga_bias.spice : bias mirrors and mid-supply reference
* ----------------------------------------------------------------------------

.subckt bodpga_bias vdd vss ibias vbp vbn vref

* ----------------------------------------------------------------------------
* nMOS diode for the 10 uA input
* ----------------------------------------------------------------------------
* Long unit shared with the OTA tail, for matching and output resistance.
* Two 8 um fingers, in the W bin of one of 16 um, interdigitated with XMN1
* as ABBA.
XMN0_0   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=1.16 ad=2.32 ps=8.29 pd=16.58
XMN0_1   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=1.16 ad=2.32 ps=8.29 pd=16.58

* ----------------------------------------------------------------------------
* vbn filter
* ----------------------------------------------------------------------------
* Keeps the pin's noise and pickup off the OTA tail and the trim DACs. The
* DACs' gates, about 9 pF a channel, bring the corner below 2 MHz.
XRF_0    ibias rf_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRF_1    rf_0  rf_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRF_2    rf_1  rf_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRF_3    rf_2  vbn   vss sky130_fd_pr__res_high_po w=1 l=3.6
XCF      vbn   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------------
* pMOS diode for vbp
* ----------------------------------------------------------------------------
* The same unit, its two fingers on one drain strip.
XMN1_0   vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=1.16 ad=1.16 ps=8.29 pd=8.29
XMN1_1   vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=1.16 ad=1.16 ps=8.29 pd=8.29
* One 10 uA unit of the IB sources, in the same two 4 um fingers, because
* a single 8 um finger falls in another W bin of the model and moves IB.
* The two fingers share the drain strip between them.
XMP0_0   vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=0.58 ps=8.58 pd=4.29
XMP0_1   vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=0.58 ps=8.58 pd=4.29

* ----------------------------------------------------------------------------
* vref divider
* ----------------------------------------------------------------------------
* Two equal halves of twelve units, interdigitated, so vref is a ratio of
* units. 21.9 um keeps 88 kOhm a half with the heads, 10 uA at 1.8 V.
XRV0_0   vdd    rv0_0  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_1   rv0_0  rv0_1  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_2   rv0_1  rv0_2  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_3   rv0_2  rv0_3  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_4   rv0_3  rv0_4  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_5   rv0_4  rv0_5  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_6   rv0_5  rv0_6  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_7   rv0_6  rv0_7  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_8   rv0_7  rv0_8  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_9   rv0_8  rv0_9  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_10  rv0_9  rv0_10 vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV0_11  rv0_10 vref   vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_0   vref   rv1_0  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_1   rv1_0  rv1_1  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_2   rv1_1  rv1_2  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_3   rv1_2  rv1_3  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_4   rv1_3  rv1_4  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_5   rv1_4  rv1_5  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_6   rv1_5  rv1_6  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_7   rv1_6  rv1_7  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_8   rv1_7  rv1_8  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_9   rv1_8  rv1_9  vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_10  rv1_9  rv1_10 vss sky130_fd_pr__res_high_po w=1 l=21.9
XRV1_11  rv1_10 vss    vss sky130_fd_pr__res_high_po w=1 l=21.9

.ends bodpga_bias
