bodpga carry bench
* ----------------------------------------------------------------------------
* carry.sp : output error at the strobe across the major carry
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga_iq.spice
.include benches/stimulus_iq.inc

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Both words start settled at 31 units, step to 32 at up and back to 31 at
* down. At unit they drop to 30, and the settled change gives one step of
* each channel. Each level holds for 4 us, some 13 time constants of vbn.
.param up     = 1u
.param down   = 5u
.param unit   = 9u
.param finish = 13u
.param strobe = 125n
.param edge   = 1n

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The inputs sit quiet at 0.9 V through their 1 kOhm, as in calibration.
Vsup    vdd    0  dc {vdd}
xsrc    vdd 0 0 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+       ibias bodpga_iq_sources settled=1 noisy=0
xdut    vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+       ibias degen load0 load1 load2 load3
+       sgn_i mag0_i mag1_i mag2_i mag3_i mag4_i mag5_i
+       sgn_q mag0_q mag1_q mag2_q mag3_q mag4_q mag5_q
+       half sense strobe cmp_i cmp_q bodpga_iq

* Static pins: code 7 (degen and every load low), I with sign 1, Q with
* sign 0, half unit, sense and strobe low. Each reaches the pair through a
* kit inverter, so the sources give the complement.
Vhigh   high   0  dc {vdd}
Vlow    low    0  dc 0
xinv_degen  high  0 0 vdd vdd degen  sky130_fd_sc_hd__inv_1
xinv_load3  high  0 0 vdd vdd load3  sky130_fd_sc_hd__inv_1
xinv_load2  high  0 0 vdd vdd load2  sky130_fd_sc_hd__inv_1
xinv_load1  high  0 0 vdd vdd load1  sky130_fd_sc_hd__inv_1
xinv_load0  high  0 0 vdd vdd load0  sky130_fd_sc_hd__inv_1
xinv_half   high  0 0 vdd vdd half   sky130_fd_sc_hd__inv_1
xinv_sense  high  0 0 vdd vdd sense  sky130_fd_sc_hd__inv_1
xinv_strobe high  0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1
xinv_sgn_i  low   0 0 vdd vdd sgn_i  sky130_fd_sc_hd__inv_1
xinv_sgn_q  high  0 0 vdd vdd sgn_q  sky130_fd_sc_hd__inv_1

* Word pins, complemented: mag0 is 1 0 1 0, mag1 to mag4 are 1 0 1 1 and
* mag5 is 0 1 0 0 over the four levels 31, 32, 31 and 30.
Vword0  word0_b  0  pwl(0 0 {up} 0 {up + edge} {vdd} {down} {vdd} {down + edge} 0
+                       {unit} 0 {unit + edge} {vdd})
Vword1  word1_b  0  pwl(0 0 {up} 0 {up + edge} {vdd} {down} {vdd} {down + edge} 0)
Vword5  word5_b  0  pwl(0 {vdd} {up} {vdd} {up + edge} 0 {down} 0 {down + edge} {vdd})

xinv_mag0_i word0_b 0 0 vdd vdd mag0_i sky130_fd_sc_hd__inv_1
xinv_mag1_i word1_b 0 0 vdd vdd mag1_i sky130_fd_sc_hd__inv_1
xinv_mag2_i word1_b 0 0 vdd vdd mag2_i sky130_fd_sc_hd__inv_1
xinv_mag3_i word1_b 0 0 vdd vdd mag3_i sky130_fd_sc_hd__inv_1
xinv_mag4_i word1_b 0 0 vdd vdd mag4_i sky130_fd_sc_hd__inv_1
xinv_mag5_i word5_b 0 0 vdd vdd mag5_i sky130_fd_sc_hd__inv_1
xinv_mag0_q word0_b 0 0 vdd vdd mag0_q sky130_fd_sc_hd__inv_1
xinv_mag1_q word1_b 0 0 vdd vdd mag1_q sky130_fd_sc_hd__inv_1
xinv_mag2_q word1_b 0 0 vdd vdd mag2_q sky130_fd_sc_hd__inv_1
xinv_mag3_q word1_b 0 0 vdd vdd mag3_q sky130_fd_sc_hd__inv_1
xinv_mag4_q word1_b 0 0 vdd vdd mag4_q sky130_fd_sc_hd__inv_1
xinv_mag5_q word5_b 0 0 vdd vdd mag5_q sky130_fd_sc_hd__inv_1

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* A step is the settled change from 30 to 31 units, and each error is read
* 125 ns after a word change against the settled level of the new word, in
* the direction of a rising word. The times are those of the schedule.
.control
option klu
tran 1n 13u 0 5n
let vout_i = v(outp_i) - v(outn_i)
let vout_q = v(outp_q) - v(outn_q)

meas tran i_31       find vout_i at=0.99u
meas tran i_up       find vout_i at=1.125u
meas tran i_32       find vout_i at=4.99u
meas tran i_down     find vout_i at=5.125u
meas tran i_31_again find vout_i at=8.99u
meas tran i_30       find vout_i at=12.99u
meas tran q_31       find vout_q at=0.99u
meas tran q_up       find vout_q at=1.125u
meas tran q_32       find vout_q at=4.99u
meas tran q_down     find vout_q at=5.125u
meas tran q_31_again find vout_q at=8.99u
meas tran q_30       find vout_q at=12.99u

let step_i_mv = 1e3 * (i_31_again - i_30)
let step_q_mv = 1e3 * (q_31_again - q_30)
let carry_i_steps = 1e3 * (i_32 - i_31) / step_i_mv
let carry_q_steps = 1e3 * (q_32 - q_31) / step_q_mv
print step_i_mv step_q_mv carry_i_steps carry_q_steps

* I up, I down, Q up, Q down
let error_i_up   = 1e3 * (i_up - i_32) / step_i_mv
let error_i_down = 1e3 * (i_down - i_31_again) / step_i_mv
let error_q_up   = 1e3 * (q_up - q_32) / step_q_mv
let error_q_down = 1e3 * (q_down - q_31_again) / step_q_mv
echo "carry_error_steps = $&error_i_up"
echo "carry_error_steps = $&error_i_down"
echo "carry_error_steps = $&error_q_up"
echo "carry_error_steps = $&error_q_down"
.endc

.end
