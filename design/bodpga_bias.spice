* ----------------------------------------------------------------------------
* bodpga_bias.spice : bias mirrors and mid-supply reference
* ----------------------------------------------------------------------------

.subckt bodpga_bias vdd vss ibias vbp vbn vref

* ----------------------------------------------------------------------------
* nMOS diode for the 10 uA input
* ----------------------------------------------------------------------------
* Long unit shared with the OTA tail, for matching and output resistance.
XMN0     ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* ----------------------------------------------------------------------------
* vbn filter
* ----------------------------------------------------------------------------
* Keeps the pin's noise and pickup off the OTA tail, about 14 MHz.
XRF_0    ibias rf_0  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRF_1    rf_0  rf_1  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRF_2    rf_1  rf_2  vss sky130_fd_pr__res_high_po w=1 l=3.6
XRF_3    rf_2  vbn   vss sky130_fd_pr__res_high_po w=1 l=3.6
XCF      vbn   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------------
* pMOS diode for vbp
* ----------------------------------------------------------------------------
XMN1     vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* One 10 uA unit of the IB sources, in the same two 4 um fingers, because
* a single 8 um finger falls in another W bin of the model and moves IB.
XMP0_0   vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP0_1   vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ----------------------------------------------------------------------------
* vref divider
* ----------------------------------------------------------------------------
* Two equal halves of 90 kOhm take 10 uA at 1.8 V.
XRV0     vdd   vref  vss sky130_fd_pr__res_high_po w=1 l=276
XRV1     vref  vss   vss sky130_fd_pr__res_high_po w=1 l=276

.ends bodpga_bias
