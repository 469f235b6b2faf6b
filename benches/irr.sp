bodpga irr bench
* ----------------------------------------------------------------------------
* irr.sp : gain and phase of both channels at 2 MHz
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga_iq.spice
.include benches/stimulus_iq.inc

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* One source drives both channels, so any difference is the pair's.
Vsup  vdd  0  dc {vdd}
Vsig  sig  0  dc 0 ac 1
xfix  vdd 0 sig sig inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+     ibias degen load0 load1 load2 load3 bodpga_iq_fixture code={code}
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+     ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cmp_i cmp_q bodpga_iq

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(sig)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The middle point of the sweep lies on 2 MHz, so nothing is interpolated.
.control
set wr_singlescale
set wr_vecnames

option klu
ac lin 3 1.98meg 2.02meg
let vout_i = v(outp_i) - v(outn_i)
let vout_q = v(outp_q) - v(outn_q)
let vin    = v(sig)
wrdata irr.dat vout_i vout_q vin
.endc

.end
