bodpga crosstalk bench
* ----------------------------------------------------------------------------
* crosstalk.sp : Q output from a tone on I, 20 dB code
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga_iq.spice
.include benches/stimulus_iq.inc

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* Q's input is tied to ground, so its inputs sit at 0.9 V through 1 kOhm.
* Both channels draw from one supply line of 1 Ohm and 1 nH, the bond wire
* and grid of a small die, so coupling through the supply is judged too.
Vsup     supply  0       dc {vdd}
Rsupply  supply  rail    1
Lsupply  rail    vdd     1n
Vsig  sig  0  dc 0 ac 1
xfix  vdd 0 sig 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+     ibias degen load0 load1 load2 load3 bodpga_iq_fixture code=7
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+     ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cmp_i cmp_q bodpga_iq

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(sig)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* AC rather than a transient with a DFT. The paths between the channels
* (shared bias nets and supply line) are linear at a small tone, and the Q
* output sits far below a transient's truncation error, which would set the
* figure instead.
.control
set wr_singlescale
set wr_vecnames

option klu
ac lin 3 1.98meg 2.02meg
let vout_i = v(outp_i) - v(outn_i)
let vout_q = v(outp_q) - v(outn_q)
let vin    = v(sig)
wrdata crosstalk.dat vout_i vout_q vin
.endc

.end
