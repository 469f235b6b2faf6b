* ----------------------------------------------------------------------------
* bodpga.spice : PGA core, one channel with its bias
* ----------------------------------------------------------------------------

* The specified core carries its trim hardware, which a bench holds at word
* zero with sense and strobe low.
.subckt bodpga vdd vss inp inn outp outn ibias degen load0 load1 load2 load3
+ sgn half mag0 mag1 mag2 mag3 mag4 mag5 sense strobe cmp

xchannel vdd vss inp inn outp outn vbp vbn vref degen load0 load1 load2 load3
+        sgn half mag0 mag1 mag2 mag3 mag4 mag5 sense strobe cmp bodpga_channel
xbias    vdd vss ibias vbp vbn vref bodpga_bias

.ends bodpga
