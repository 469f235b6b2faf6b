* ----------------------------------------------------------------------------
* bodpga_channel.spice : one PGA channel on an outside bias
* ----------------------------------------------------------------------------

.subckt bodpga_channel vdd vss inp inn outp outn vbp vbn vref degen load0 load1 load2 load3

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xinput  vdd vss inp inn a_p a_n s_p s_n vbp degen           bodpga_input
xoutput vdd vss inp inn a_p a_n s_p s_n outp outn pgate     bodpga_output
xmatrix vdd vss outp outn load0 load1 load2 load3           bodpga_matrix
xcmfb   vdd vss outp outn vref vbn pgate                    bodpga_cmfb

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
xwires  vss a_p a_n s_p s_n outp outn pgate vbp vbn vref    bodpga_wires

.ends bodpga_channel

* ----------------------------------------------------------------------------
* Routing between blocks
* ----------------------------------------------------------------------------
* The top level is not drawn, so these are estimates. Wiring inside the
* drawn blocks comes from their extracted netlists. Each channel brings
* its own share of the bias nets, and benches that join the leaves
* themselves take the same loads from here.
.subckt bodpga_wires vss a_p a_n s_p s_n outp outn pgate vbp vbn vref
Cw_a_p    a_p    vss 20f
Cw_a_n    a_n    vss 20f
Cw_s_p    s_p    vss 20f
Cw_s_n    s_n    vss 20f
Cw_outp   outp   vss 40f
Cw_outn   outn   vss 40f
Cw_pgate  pgate  vss 20f
Cw_vbp    vbp    vss 10f
Cw_vbn    vbn    vss 10f
Cw_vref   vref   vss 10f
.ends bodpga_wires
