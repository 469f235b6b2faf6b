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
* cal rises at the pair's start-up limit, 10 us after the supply ramp, and
* the inputs stay quiet until tone_on, 20 us later, the calibration's
* limit. Code 0 then runs with its tone, and code 7 from step to stop. Each
* change falls on a falling clock edge, half a period from the edges that
* the controller reads.
.param ramp      = 1u
.param reset_end = 2u
.param cal_on    = 11u
.param tone_on   = 31u
.param step      = 34u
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
* Reset held until reset_end, cal raised at cal_on, recal low, and gain
* stepping from code 0 to code 7 at step. The 32 MHz clock is a digital
* source, because only the controller's outputs need to reach the analog.
aclk    0       clk  clock
Vrst    rst_a   0  pwl(0 0 {reset_end} 0 {reset_end + 1n} {vdd})
Vcal    cal_a   0  pwl(0 0 {cal_on} 0 {cal_on + 1n} {vdd})
Vrecal  recal_a 0  dc 0
Vgain3  gain3_a 0  dc 0
Vgain2  gain2_a 0  pwl(0 0 {step} 0 {step + 1n} {vdd})
Vgain1  gain1_a 0  pwl(0 0 {step} 0 {step + 1n} {vdd})
Vgain0  gain0_a 0  pwl(0 0 {step} 0 {step + 1n} {vdd})

xctl    vdd 0 clk rst_a cal_a recal_a gain3_a gain2_a gain1_a gain0_a cmp_i cmp_q
+       degen load0 load1 load2 load3
+       sgn_i mag0_i mag1_i mag2_i mag3_i mag4_i mag5_i
+       sgn_q mag0_q mag1_q mag2_q mag3_q mag4_q mag5_q
+       half sense strobe ready bodpga_iq_controller

.model clock      d_osc cntl_array = [-1 1] freq_array = [32meg 32meg]
.model controller d_cosim simulation = "ivlng" sim_args = ["COSIM_VVP"]

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(sig_i) v(sig_q) v(vdd)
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
tran 1n 37u 0 5n
let vout_i = v(outp_i) - v(outn_i)
let vout_q = v(outp_q) - v(outn_q)
let vin_i  = v(sig_i)
let vin_q  = v(sig_q)
let supply = v(vdd)
wrdata function_iq.dat vout_i vout_q vin_i vin_q supply rst_a cal_a recal_a gain3_a gain2_a gain1_a gain0_a cmp_i cmp_q degen load3 load2 load1 load0 sgn_i mag5_i mag4_i mag3_i mag2_i mag1_i mag0_i sgn_q mag5_q mag4_q mag3_q mag2_q mag1_q mag0_q half sense strobe ready
.endc

.end
