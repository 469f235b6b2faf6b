* ----------------------------------------------------------------------------
* bodpga_channel.spice : one PGA channel on an outside bias
* ----------------------------------------------------------------------------

.subckt bodpga_channel vdd vss inp inn outp outn vbp vbn vref degen
+ load0 load1 load2 load3 sgn half mag0 mag1 mag2 mag3 mag4 mag5
+ sense strobe cmp

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xinput  vdd vss inp inn a_p a_n s_p s_n vbp degen                bodpga_input
xoutput vdd vss inp inn a_p a_n s_p s_n outp outn pgate d_p d_n  bodpga_output
xmatrix vdd vss outp outn load0 load1 load2 load3                bodpga_matrix
xcmfb   vdd vss outp outn vref vbn pgate                         bodpga_cmfb

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* The DAC sinks at the cascodes' sources, a low-impedance node, so its
* capacitance stays off the outputs and off node S.
xdac    vdd vss d_p d_n vbn sgn half mag0 mag1 mag2 mag3 mag4 mag5 bodpga_dac
xcmp    vdd vss outp outn sense strobe cmp                          bodpga_cmp

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
xwires  vss a_p a_n s_p s_n d_p d_n outp outn pgate vbp vbn vref bodpga_wires

.ends bodpga_channel

* ----------------------------------------------------------------------------
* Routing between blocks
* ----------------------------------------------------------------------------
* The top level is not drawn, so these are estimates. Wiring inside the
* drawn blocks comes from their extracted netlists. Each channel brings
* its own share of the bias nets, and benches that join the leaves
* themselves take the same loads from here. The outputs' estimate takes
* in the comparator's taps.
.subckt bodpga_wires vss a_p a_n s_p s_n d_p d_n outp outn pgate vbp vbn vref
Cw_a_p    a_p    vss 20f
Cw_a_n    a_n    vss 20f
Cw_s_p    s_p    vss 20f
Cw_s_n    s_n    vss 20f
Cw_d_p    d_p    vss 20f
Cw_d_n    d_n    vss 20f
Cw_outp   outp   vss 40f
Cw_outn   outn   vss 40f
Cw_pgate  pgate  vss 20f
Cw_vbp    vbp    vss 10f
Cw_vbn    vbn    vss 10f
Cw_vref   vref   vss 10f
.ends bodpga_wires
