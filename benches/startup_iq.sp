bodpga startup_iq bench
* ----------------------------------------------------------------------------
* startup_iq.sp : bias and common mode of the pair from power-up
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga_iq.spice
.include benches/stimulus_iq.inc

.param ramp = 1u

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
Vsup  vdd  0  dc {vdd} pwl(0 0 {ramp} {vdd})
xfix  vdd 0 0 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+     ibias degen load0 load1 load2 load3 bodpga_iq_fixture code=7 ramp={ramp}
xdut  vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+     ibias degen load0 load1 load2 load3
+     sgn_i mag0_i mag1_i mag2_i mag3_i mag4_i mag5_i
+     sgn_q mag0_q mag1_q mag2_q mag3_q mag4_q mag5_q
+     half sense strobe cmp_i cmp_q bodpga_iq

* Kit inverters hold the word at zero and sense and strobe low, as the
* controller's pins do after reset.
xinv_sgn_i  vdd 0 0 vdd vdd sgn_i  sky130_fd_sc_hd__inv_1
xinv_mag0_i vdd 0 0 vdd vdd mag0_i sky130_fd_sc_hd__inv_1
xinv_mag1_i vdd 0 0 vdd vdd mag1_i sky130_fd_sc_hd__inv_1
xinv_mag2_i vdd 0 0 vdd vdd mag2_i sky130_fd_sc_hd__inv_1
xinv_mag3_i vdd 0 0 vdd vdd mag3_i sky130_fd_sc_hd__inv_1
xinv_mag4_i vdd 0 0 vdd vdd mag4_i sky130_fd_sc_hd__inv_1
xinv_mag5_i vdd 0 0 vdd vdd mag5_i sky130_fd_sc_hd__inv_1
xinv_sgn_q  vdd 0 0 vdd vdd sgn_q  sky130_fd_sc_hd__inv_1
xinv_mag0_q vdd 0 0 vdd vdd mag0_q sky130_fd_sc_hd__inv_1
xinv_mag1_q vdd 0 0 vdd vdd mag1_q sky130_fd_sc_hd__inv_1
xinv_mag2_q vdd 0 0 vdd vdd mag2_q sky130_fd_sc_hd__inv_1
xinv_mag3_q vdd 0 0 vdd vdd mag3_q sky130_fd_sc_hd__inv_1
xinv_mag4_q vdd 0 0 vdd vdd mag4_q sky130_fd_sc_hd__inv_1
xinv_mag5_q vdd 0 0 vdd vdd mag5_q sky130_fd_sc_hd__inv_1
xinv_half   vdd 0 0 vdd vdd half   sky130_fd_sc_hd__inv_1
xinv_sense  vdd 0 0 vdd vdd sense  sky130_fd_sc_hd__inv_1
xinv_strobe vdd 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(xdut.vbn) v(xdut.vref)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* A level is settled from the last time it leaves its band around its final
* value, the mean of the last microsecond: 1 mV for vbn and vref, 2 mV for
* each output common mode. Every level starts at zero, outside its band, so
* each measure finds a last crossing. settle_us is printed once for each
* level and judged for each.
.control
* A 10 ns step moved each settling time by under 2 ns against a 2 ns step
* at ss_cold, against a limit of 10 us.
option klu
tran 2n 12u 0 10n
let cm_i = (v(outp_i) + v(outn_i)) / 2
let cm_q = (v(outp_q) + v(outn_q)) / 2
let vbn  = v(xdut.vbn)
let vref = v(xdut.vref)

meas tran final_vbn  avg vbn  from=11u to=12u
meas tran final_vref avg vref from=11u to=12u
meas tran final_cm_i avg cm_i from=11u to=12u
meas tran final_cm_q avg cm_q from=11u to=12u

let error_vbn  = abs(vbn  - final_vbn)
let error_vref = abs(vref - final_vref)
let error_cm_i = abs(cm_i - final_cm_i)
let error_cm_q = abs(cm_q - final_cm_q)

meas tran last_vbn  when error_vbn  = 1m cross = last
meas tran last_vref when error_vref = 1m cross = last
meas tran last_cm_i when error_cm_i = 2m cross = last
meas tran last_cm_q when error_cm_q = 2m cross = last

* The end of the supply ramp, as ramp above
let ramp_end = 1u
let settle_vbn  = (last_vbn  - ramp_end) * 1e6
let settle_vref = (last_vref - ramp_end) * 1e6
let settle_cm_i = (last_cm_i - ramp_end) * 1e6
let settle_cm_q = (last_cm_q - ramp_end) * 1e6
let final_vbn_mv  = final_vbn  * 1e3
let final_vref_mv = final_vref * 1e3
let final_cm_i_mv = final_cm_i * 1e3
let final_cm_q_mv = final_cm_q * 1e3

echo "settle_vbn_us = $&settle_vbn"
echo "settle_vref_us = $&settle_vref"
echo "settle_cm_i_us = $&settle_cm_i"
echo "settle_cm_q_us = $&settle_cm_q"
echo "settle_us = $&settle_vbn"
echo "settle_us = $&settle_vref"
echo "settle_us = $&settle_cm_i"
echo "settle_us = $&settle_cm_q"
echo "final_vbn_mv = $&final_vbn_mv"
echo "final_vref_mv = $&final_vref_mv"
echo "final_cm_i_mv = $&final_cm_i_mv"
echo "final_cm_q_mv = $&final_cm_q_mv"
.endc

.end
