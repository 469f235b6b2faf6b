* ----------------------------------------------------------------------------
* bodpga.spice : PGA core, one channel with its bias
* ----------------------------------------------------------------------------

.subckt bodpga vdd vss inp inn outp outn ibias degen load0 load1 load2 load3

xchannel vdd vss inp inn outp outn vbp vbn vref degen load0 load1 load2 load3 bodpga_channel
xbias    vdd vss ibias vbp vbn vref                                        bodpga_bias

.ends bodpga
