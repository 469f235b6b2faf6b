bodpga function_iq bench
* ----------------------------------------------------------------------------
* function_iq.sp : both channels from power-up with 2 MHz tones
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga_iq.spice
.include benches/stimulus_iq.inc

.param ramp = 1u

* Tone for 0.3 Vpp differential output at the nominal gain of the code
.param tone = {0.15 / pwr(10, 0.125 * (code + 1))}

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* Q's tone leads I's by 90 degrees, as a low-IF mixer delivers them.
Vsup   vdd    0  dc {vdd} pwl(0 0 {ramp} {vdd})
Vsig_i sig_i  0  dc 0 sin(0 {tone} 2meg 0 0 0)
Vsig_q sig_q  0  dc 0 sin(0 {tone} 2meg 0 0 90)
xfix   vdd 0 sig_i sig_q inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+      ibias degen load0 load1 load2 load3 bodpga_iq_fixture code={code} ramp={ramp}
xdut   vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+      ibias degen load0 load1 load2 load3 bodpga_iq

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(sig_i) v(sig_q)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

tran 1n 20u 0 1n
let vout_i = v(outp_i) - v(outn_i)
let vout_q = v(outp_q) - v(outn_q)
let vin_i  = v(sig_i)
let vin_q  = v(sig_q)
wrdata function_iq.dat vout_i vout_q vin_i vin_q
.endc

.end
