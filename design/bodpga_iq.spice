* ----------------------------------------------------------------------------
* bodpga_iq.spice : I and Q channels on one shared bias
* ----------------------------------------------------------------------------

* vbp, vbn and vref drive gates only, so one bias serves both channels.
.subckt bodpga_iq vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+ ibias degen load0 load1 load2 load3

xchannel_i vdd vss inp_i inn_i outp_i outn_i vbp vbn vref degen load0 load1 load2 load3 bodpga_channel
xchannel_q vdd vss inp_q inn_q outp_q outn_q vbp vbn vref degen load0 load1 load2 load3 bodpga_channel
xbias      vdd vss ibias vbp vbn vref                                                bodpga_bias

.ends bodpga_iq
