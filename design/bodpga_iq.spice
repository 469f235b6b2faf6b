* ----------------------------------------------------------------------------
* bodpga_iq.spice : I and Q channels on one shared bias
* ----------------------------------------------------------------------------

* vbp, vbn and vref drive gates only, so one bias serves both channels. The
* channels share half, sense and strobe, because the controller searches
* both at once.
.subckt bodpga_iq vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+ ibias degen load0 load1 load2 load3
+ sgn_i mag0_i mag1_i mag2_i mag3_i mag4_i mag5_i
+ sgn_q mag0_q mag1_q mag2_q mag3_q mag4_q mag5_q
+ half sense strobe cmp_i cmp_q

xchannel_i vdd vss inp_i inn_i outp_i outn_i vbp vbn vref degen load0 load1 load2 load3
+          sgn_i half mag0_i mag1_i mag2_i mag3_i mag4_i mag5_i sense strobe cmp_i bodpga_channel
xchannel_q vdd vss inp_q inn_q outp_q outn_q vbp vbn vref degen load0 load1 load2 load3
+          sgn_q half mag0_q mag1_q mag2_q mag3_q mag4_q mag5_q sense strobe cmp_q bodpga_channel
xbias      vdd vss ibias vbp vbn vref bodpga_bias

.ends bodpga_iq
