bodpga bandwidth bench
* ----------------------------------------------------------------------------
* bandwidth.sp : response of the 20 dB code with 2 pF loads
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga.spice
.include benches/stimulus.inc

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
Vsup  vdd  0  dc {vdd}
Vsig  sig  0  dc 0 ac 1
xfix  vdd 0 sig inp inn outp outn ibias degen load0 load1 load2 load3 bodpga_fixture
+     code=7 cload=2p
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp inn outp outn ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 cmp bodpga

.save v(outp) v(outn) v(sig)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

option klu
ac dec 20 100k 1g
let vout = v(outp) - v(outn)
let vin  = v(sig)
wrdata bandwidth.dat vout vin
.endc

.end
