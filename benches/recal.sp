bodpga recal bench
* ----------------------------------------------------------------------------
* recal.sp : one-code recalibration of the settled pair
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga_iq.spice
.include benches/stimulus_iq.inc

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* The pair starts at its operating point with the word table at zero. recal
* rises at code 7, and again at code 0 after the gain step; each has 2 us,
* its limit, before the code's record. Each change falls on a falling clock
* edge, half a period from the edges that the controller reads.
.param reset_end = 0.25u
.param recal_7   = 0.5u
.param recal_low = 1u
.param step      = 3u
.param recal_0   = 3.5u
.param offset_i  = 8m
.param offset_q  = -5m

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The known input offsets stay on for the whole run, with no tone.
Vsup    vdd    0  dc {vdd}
Vsig_i  sig_i  0  dc {offset_i}
Vsig_q  sig_q  0  dc {offset_q}
xsrc    vdd 0 sig_i sig_q inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+       ibias bodpga_iq_sources settled=1
xdut    vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+       ibias degen load0 load1 load2 load3
+       sgn_i mag0_i mag1_i mag2_i mag3_i mag4_i mag5_i
+       sgn_q mag0_q mag1_q mag2_q mag3_q mag4_q mag5_q
+       half sense strobe cmp_i cmp_q bodpga_iq

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------
* Reset held until reset_end, cal low, recal pulsed at recal_7 and recal_0,
* and gain stepping from code 7 to code 0 at step.
aclk    0       clk  clock
Vrst    rst_a   0  pwl(0 0 {reset_end} 0 {reset_end + 1n} {vdd})
Vcal    cal_a   0  dc 0
Vrecal  recal_a 0  pwl(0 0 {recal_7} 0 {recal_7 + 1n} {vdd}
+                      {recal_low} {vdd} {recal_low + 1n} 0
+                      {recal_0} 0 {recal_0 + 1n} {vdd})
Vgain3  gain3_a 0  dc 0
Vgain2  gain2_a 0  pwl(0 {vdd} {step} {vdd} {step + 1n} 0)
Vgain1  gain1_a 0  pwl(0 {vdd} {step} {vdd} {step + 1n} 0)
Vgain0  gain0_a 0  pwl(0 {vdd} {step} {vdd} {step + 1n} 0)

xctl    vdd 0 clk rst_a cal_a recal_a gain3_a gain2_a gain1_a gain0_a cmp_i cmp_q
+       degen load0 load1 load2 load3
+       sgn_i mag0_i mag1_i mag2_i mag3_i mag4_i mag5_i
+       sgn_q mag0_q mag1_q mag2_q mag3_q mag4_q mag5_q
+       half sense strobe ready bodpga_iq_controller

.model clock      d_osc cntl_array = [-1 1] freq_array = [32meg 32meg]
.model controller d_cosim simulation = "ivlng" sim_args = ["COSIM_VVP"]

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(vdd)
+     v(rst_a) v(cal_a) v(recal_a) v(gain3_a) v(gain2_a) v(gain1_a) v(gain0_a)
+     v(cmp_i) v(cmp_q) v(degen) v(load3) v(load2) v(load1) v(load0)
+     v(sgn_i) v(mag5_i) v(mag4_i) v(mag3_i) v(mag2_i) v(mag1_i) v(mag0_i)
+     v(sgn_q) v(mag5_q) v(mag4_q) v(mag3_q) v(mag2_q) v(mag1_q) v(mag0_q)
+     v(half) v(sense) v(strobe) v(ready)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

option klu
tran 1n 6u 0 5n
let vout_i = v(outp_i) - v(outn_i)
let vout_q = v(outp_q) - v(outn_q)
let supply = v(vdd)
wrdata recal.dat vout_i vout_q supply rst_a cal_a recal_a gain3_a gain2_a gain1_a gain0_a cmp_i cmp_q degen load3 load2 load1 load0 sgn_i mag5_i mag4_i mag3_i mag2_i mag1_i mag0_i sgn_q mag5_q mag4_q mag3_q mag2_q mag1_q mag0_q half sense strobe ready
.endc

.end
