bodpga function_iq bench
* ----------------------------------------------------------------------------
* function_iq.sp : the pair calibrating itself from power-up
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga_iq.spice
.include benches/stimulus_iq.inc

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Calibration takes about 34 us from reset, and the inputs stay quiet until
* tone_on. Code 0 then runs with its tone, and code 7 from step to 44 us.
.param ramp      = 1u
.param reset_end = 2u
.param tone_on   = 38u
.param step      = 41u
.param offset_i  = 8m
.param offset_q  = -5m

* Tones for 0.3 Vpp differential output at the nominal gain of each code
.param tone_0 = {0.15 / pwr(10, 0.125 * 1)}
.param tone_7 = {0.15 / pwr(10, 0.125 * 8)}

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* Q's tone leads I's by 90 degrees, as a low-IF mixer delivers them. The
* known input offsets stay on for the whole run.
Vsup    vdd    0  dc {vdd} pwl(0 0 {ramp} {vdd})
Bsig_i  sig_i  0  v = {offset_i} + (time < {tone_on} ? 0 : (time < {step} ? {tone_0} : {tone_7})) * sin(2 * pi * 2e6 * (time - {tone_on}))
Bsig_q  sig_q  0  v = {offset_q} + (time < {tone_on} ? 0 : (time < {step} ? {tone_0} : {tone_7})) * cos(2 * pi * 2e6 * (time - {tone_on}))
xsrc    vdd 0 sig_i sig_q inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+       ibias bodpga_iq_sources ramp={ramp}
xdut    vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+       ibias degen load0 load1 load2 load3
+       sgn_i mag0_i mag1_i mag2_i mag3_i mag4_i mag5_i
+       sgn_q mag0_q mag1_q mag2_q mag3_q mag4_q mag5_q
+       half sense strobe cmp_i cmp_q bodpga_iq

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------
* Reset held until reset_end, cal tied high, and gain stepping from code 0
* to code 7 at step. The 16 MHz clock is a digital source, because only
* the controller's outputs need to reach the analog.
aclk    0       clk  clock
Vrst    rst_a   0  pwl(0 0 {reset_end} 0 {reset_end + 1n} {vdd})
Vcal    cal_a   0  dc {vdd}
Vgain3  gain3_a 0  dc 0
Vgain2  gain2_a 0  pwl(0 0 {step} 0 {step + 1n} {vdd})
Vgain1  gain1_a 0  pwl(0 0 {step} 0 {step + 1n} {vdd})
Vgain0  gain0_a 0  pwl(0 0 {step} 0 {step + 1n} {vdd})

aadc    [rst_a cal_a gain3_a gain2_a gain1_a gain0_a cmp_i cmp_q]
+       [rst_n cal gain3 gain2 gain1 gain0 cmp_i_d cmp_q_d] to_logic
adcoc   [rst_n clk cal gain3 gain2 gain1 gain0 cmp_i_d cmp_q_d]
+       [degen_d load3_d load2_d load1_d load0_d
+        sgn_i_d mag5_i_d mag4_i_d mag3_i_d mag2_i_d mag1_i_d mag0_i_d
+        sgn_q_d mag5_q_d mag4_q_d mag3_q_d mag2_q_d mag1_q_d mag0_q_d
+        half_d sense_d strobe_d ready_d] controller
adac    [degen_d load3_d load2_d load1_d load0_d
+        sgn_i_d mag5_i_d mag4_i_d mag3_i_d mag2_i_d mag1_i_d mag0_i_d
+        sgn_q_d mag5_q_d mag4_q_d mag3_q_d mag2_q_d mag1_q_d mag0_q_d
+        half_d sense_d strobe_d ready_d]
+       [degen_b load3_b load2_b load1_b load0_b
+        sgn_i_b mag5_i_b mag4_i_b mag3_i_b mag2_i_b mag1_i_b mag0_i_b
+        sgn_q_b mag5_q_b mag4_q_b mag3_q_b mag2_q_b mag1_q_b mag0_q_b
+        half_b sense_b strobe_b ready_b] to_analog

.model clock      d_osc cntl_array = [-1 1] freq_array = [16meg 16meg]
.model to_logic   adc_bridge in_low = {0.3 * vdd} in_high = {0.7 * vdd}
.model to_analog  dac_bridge out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n
.model controller d_cosim simulation = "ivlng" sim_args = ["COSIM_VVP"]

* A kit inverter drives each pin, since the controller's outputs leave
* complemented.
xinv_degen  degen_b  0 0 vdd vdd degen  sky130_fd_sc_hd__inv_1
xinv_load3  load3_b  0 0 vdd vdd load3  sky130_fd_sc_hd__inv_1
xinv_load2  load2_b  0 0 vdd vdd load2  sky130_fd_sc_hd__inv_1
xinv_load1  load1_b  0 0 vdd vdd load1  sky130_fd_sc_hd__inv_1
xinv_load0  load0_b  0 0 vdd vdd load0  sky130_fd_sc_hd__inv_1
xinv_sgn_i  sgn_i_b  0 0 vdd vdd sgn_i  sky130_fd_sc_hd__inv_1
xinv_mag5_i mag5_i_b 0 0 vdd vdd mag5_i sky130_fd_sc_hd__inv_1
xinv_mag4_i mag4_i_b 0 0 vdd vdd mag4_i sky130_fd_sc_hd__inv_1
xinv_mag3_i mag3_i_b 0 0 vdd vdd mag3_i sky130_fd_sc_hd__inv_1
xinv_mag2_i mag2_i_b 0 0 vdd vdd mag2_i sky130_fd_sc_hd__inv_1
xinv_mag1_i mag1_i_b 0 0 vdd vdd mag1_i sky130_fd_sc_hd__inv_1
xinv_mag0_i mag0_i_b 0 0 vdd vdd mag0_i sky130_fd_sc_hd__inv_1
xinv_sgn_q  sgn_q_b  0 0 vdd vdd sgn_q  sky130_fd_sc_hd__inv_1
xinv_mag5_q mag5_q_b 0 0 vdd vdd mag5_q sky130_fd_sc_hd__inv_1
xinv_mag4_q mag4_q_b 0 0 vdd vdd mag4_q sky130_fd_sc_hd__inv_1
xinv_mag3_q mag3_q_b 0 0 vdd vdd mag3_q sky130_fd_sc_hd__inv_1
xinv_mag2_q mag2_q_b 0 0 vdd vdd mag2_q sky130_fd_sc_hd__inv_1
xinv_mag1_q mag1_q_b 0 0 vdd vdd mag1_q sky130_fd_sc_hd__inv_1
xinv_mag0_q mag0_q_b 0 0 vdd vdd mag0_q sky130_fd_sc_hd__inv_1
xinv_half   half_b   0 0 vdd vdd half   sky130_fd_sc_hd__inv_1
xinv_sense  sense_b  0 0 vdd vdd sense  sky130_fd_sc_hd__inv_1
xinv_strobe strobe_b 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1
xinv_ready  ready_b  0 0 vdd vdd ready  sky130_fd_sc_hd__inv_1

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(sig_i) v(sig_q) v(ready)
+     v(sgn_i) v(mag5_i) v(mag4_i) v(mag3_i) v(mag2_i) v(mag1_i) v(mag0_i)
+     v(sgn_q) v(mag5_q) v(mag4_q) v(mag3_q) v(mag2_q) v(mag1_q) v(mag0_q)
+     v(rst_a) v(vdd)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

option klu
tran 1n 44u 0 5n
let vout_i = v(outp_i) - v(outn_i)
let vout_q = v(outp_q) - v(outn_q)
let vin_i  = v(sig_i)
let vin_q  = v(sig_q)
let ready  = v(ready)
let reset  = v(rst_a)
let supply = v(vdd)
wrdata function_iq.dat vout_i vout_q vin_i vin_q ready reset supply v(sgn_i) v(mag5_i) v(mag4_i) v(mag3_i) v(mag2_i) v(mag1_i) v(mag0_i) v(sgn_q) v(mag5_q) v(mag4_q) v(mag3_q) v(mag2_q) v(mag1_q) v(mag0_q)
.endc

.end
