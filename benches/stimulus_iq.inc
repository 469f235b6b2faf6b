* ----------------------------------------------------------------------------
* stimulus_iq.inc : inputs, bias, code pins and loads of the I/Q pair
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Fixture with static code pins
* ----------------------------------------------------------------------------
.subckt bodpga_iq_fixture vdd vss vin_i vin_q inp_i inn_i inp_q inn_q
+ outp_i outn_i outp_q outn_q ibias degen load0 load1 load2 load3
+ params: code=7 cload=2p ramp=10n noisy=1

* Code -1 is the 0 dB extension with every shunt on.
.param shunts_on   = {code < 0 ? 4 : 3 - (code - 4 * floor(code / 4))}
.param degen_level = {code <= 3 ? vdd : 0}
.param load0_level = {shunts_on > 0 ? vdd : 0}
.param load1_level = {shunts_on > 1 ? vdd : 0}
.param load2_level = {shunts_on > 2 ? vdd : 0}
.param load3_level = {shunts_on > 3 ? vdd : 0}

xsources vdd vss vin_i vin_q inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+        ibias bodpga_iq_sources cload={cload} ramp={ramp} noisy={noisy}

Vdegen  pdegen  vss  dc {degen_level} pwl(0 0 {ramp} {degen_level})
Vload0  pload0  vss  dc {load0_level} pwl(0 0 {ramp} {load0_level})
Vload1  pload1  vss  dc {load1_level} pwl(0 0 {ramp} {load1_level})
Vload2  pload2  vss  dc {load2_level} pwl(0 0 {ramp} {load2_level})
Vload3  pload3  vss  dc {load3_level} pwl(0 0 {ramp} {load3_level})
Rdegen  pdegen  degen  1k
Rload0  pload0  load0  1k
Rload1  pload1  load1  1k
Rload2  pload2  load2  1k
Rload3  pload3  load3  1k

.ends bodpga_iq_fixture

* ----------------------------------------------------------------------------
* Inputs, bias and loads
* ----------------------------------------------------------------------------
* Each channel has its own differential input, vin_i or vin_q. A channel
* whose input is tied to ground sits at 0.9 V through its 1 kOhm per side.
* In a transient every level rises with the supply over ramp, or starts
* settled where a run begins at the operating point.
.subckt bodpga_iq_sources vdd vss vin_i vin_q inp_i inn_i inp_q inn_q
+ outp_i outn_i outp_q outn_q ibias
+ params: cload=2p ramp=10n noisy=1 settled=0

* Channel filter outputs
Vcm     cm      vss  dc 0.9 pwl(0 {0.9 * settled} {ramp} 0.9)

Esrcp_i srcp_i  cm   vin_i vss  0.5
Esrcn_i srcn_i  cm   vin_i vss -0.5
Rsrcp_i srcp_i  inp_i  1k noisy={noisy}
Rsrcn_i srcn_i  inn_i  1k noisy={noisy}

Esrcp_q srcp_q  cm   vin_q vss  0.5
Esrcn_q srcn_q  cm   vin_q vss -0.5
Rsrcp_q srcp_q  inp_q  1k noisy={noisy}
Rsrcn_q srcn_q  inn_q  1k noisy={noisy}

* Bias current
Ibias   vdd     ibias  dc 10u pwl(0 {10u * settled} {ramp} 10u)
Rbias   vdd     ibias  10meg

* Sampling ADC loads
Cloadp_i  outp_i  vss  {cload}
Cloadn_i  outn_i  vss  {cload}
Cloadp_q  outp_q  vss  {cload}
Cloadn_q  outn_q  vss  {cload}

.ends bodpga_iq_sources

* ----------------------------------------------------------------------------
* Controller in co-simulation
* ----------------------------------------------------------------------------
* The deck defines the d_cosim model named controller and the clock, since
* the compiled controller's name is set for each run. Every digital pin
* reaches the analog through a kit inverter, because the controller's
* outputs leave complemented.
.subckt bodpga_iq_controller vdd vss clk rst_a cal_a recal_a
+ gain3_a gain2_a gain1_a gain0_a cmp_i cmp_q degen load0 load1 load2 load3
+ sgn_i mag0_i mag1_i mag2_i mag3_i mag4_i mag5_i
+ sgn_q mag0_q mag1_q mag2_q mag3_q mag4_q mag5_q
+ half sense strobe ready

aadc    [rst_a cal_a recal_a gain3_a gain2_a gain1_a gain0_a cmp_i cmp_q]
+       [rst_n cal recal gain3 gain2 gain1 gain0 cmp_i_d cmp_q_d] to_logic
adcoc   [rst_n clk cal recal gain3 gain2 gain1 gain0 cmp_i_d cmp_q_d]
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

.model to_logic   adc_bridge in_low = {0.3 * vdd} in_high = {0.7 * vdd}
.model to_analog  dac_bridge out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n

xinv_degen  degen_b  vss vss vdd vdd degen  sky130_fd_sc_hd__inv_1
xinv_load3  load3_b  vss vss vdd vdd load3  sky130_fd_sc_hd__inv_1
xinv_load2  load2_b  vss vss vdd vdd load2  sky130_fd_sc_hd__inv_1
xinv_load1  load1_b  vss vss vdd vdd load1  sky130_fd_sc_hd__inv_1
xinv_load0  load0_b  vss vss vdd vdd load0  sky130_fd_sc_hd__inv_1
xinv_sgn_i  sgn_i_b  vss vss vdd vdd sgn_i  sky130_fd_sc_hd__inv_1
xinv_mag5_i mag5_i_b vss vss vdd vdd mag5_i sky130_fd_sc_hd__inv_1
xinv_mag4_i mag4_i_b vss vss vdd vdd mag4_i sky130_fd_sc_hd__inv_1
xinv_mag3_i mag3_i_b vss vss vdd vdd mag3_i sky130_fd_sc_hd__inv_1
xinv_mag2_i mag2_i_b vss vss vdd vdd mag2_i sky130_fd_sc_hd__inv_1
xinv_mag1_i mag1_i_b vss vss vdd vdd mag1_i sky130_fd_sc_hd__inv_1
xinv_mag0_i mag0_i_b vss vss vdd vdd mag0_i sky130_fd_sc_hd__inv_1
xinv_sgn_q  sgn_q_b  vss vss vdd vdd sgn_q  sky130_fd_sc_hd__inv_1
xinv_mag5_q mag5_q_b vss vss vdd vdd mag5_q sky130_fd_sc_hd__inv_1
xinv_mag4_q mag4_q_b vss vss vdd vdd mag4_q sky130_fd_sc_hd__inv_1
xinv_mag3_q mag3_q_b vss vss vdd vdd mag3_q sky130_fd_sc_hd__inv_1
xinv_mag2_q mag2_q_b vss vss vdd vdd mag2_q sky130_fd_sc_hd__inv_1
xinv_mag1_q mag1_q_b vss vss vdd vdd mag1_q sky130_fd_sc_hd__inv_1
xinv_mag0_q mag0_q_b vss vss vdd vdd mag0_q sky130_fd_sc_hd__inv_1
xinv_half   half_b   vss vss vdd vdd half   sky130_fd_sc_hd__inv_1
xinv_sense  sense_b  vss vss vdd vdd sense  sky130_fd_sc_hd__inv_1
xinv_strobe strobe_b vss vss vdd vdd strobe sky130_fd_sc_hd__inv_1
xinv_ready  ready_b  vss vss vdd vdd ready  sky130_fd_sc_hd__inv_1

.ends bodpga_iq_controller
