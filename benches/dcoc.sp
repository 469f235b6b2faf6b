bodpga dcoc bench
* ----------------------------------------------------------------------------
* dcoc.sp : the pair with static trim pins for the search
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga_iq.spice
.include benches/stimulus_iq.inc

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The search sets every pin below with alter. Each transient of the
* comparator runs starts at the operating point, so the sources start
* settled and the strobe is the only one that moves.
Vsup    vdd     0  dc {vdd}
Vsig_i  sig_i   0  dc 0
Vsig_q  sig_q   0  dc 0
xsrc    vdd 0 sig_i sig_q inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+       ibias bodpga_iq_sources settled=1
xdut    vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+       ibias degen load0 load1 load2 load3
+       sgn_i mag0_i mag1_i mag2_i mag3_i mag4_i mag5_i
+       sgn_q mag0_q mag1_q mag2_q mag3_q mag4_q mag5_q
+       half sense strobe cmp_i cmp_q bodpga_iq

* ----------------------------------------------------------------------------
* Code and trim pins
* ----------------------------------------------------------------------------
Vdegen  degen   0  dc 0
Vload0  load0   0  dc 0
Vload1  load1   0  dc 0
Vload2  load2   0  dc 0
Vload3  load3   0  dc 0
Vsgn_i  sgn_i   0  dc 0
Vmag0_i mag0_i  0  dc 0
Vmag1_i mag1_i  0  dc 0
Vmag2_i mag2_i  0  dc 0
Vmag3_i mag3_i  0  dc 0
Vmag4_i mag4_i  0  dc 0
Vmag5_i mag5_i  0  dc 0
Vsgn_q  sgn_q   0  dc 0
Vmag0_q mag0_q  0  dc 0
Vmag1_q mag1_q  0  dc 0
Vmag2_q mag2_q  0  dc 0
Vmag3_q mag3_q  0  dc 0
Vmag4_q mag4_q  0  dc 0
Vmag5_q mag5_q  0  dc 0
Vhalf   half    0  dc 0
Vsense  sense   0  dc {vdd}

* One strobe of a 16 MHz clock at 5 ns, through a kit inverter as in use
Vstrobe strobe_b 0 dc {vdd} pulse({vdd} 0 5n 1n 1n 61.5n 1)
xstrobe strobe_b 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(cmp_i) v(cmp_q) v(vdd)

.end
