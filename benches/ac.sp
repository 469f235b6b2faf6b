bodpga ac gain bench
* ----------------------------------------------------------------------------
* ac.sp : gain of one code around 2 MHz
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
+     code={code}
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
ac dec 20 1meg 4meg
let vout = v(outp) - v(outn)
let vin  = v(sig)
wrdata ac.dat vout vin
.endc

.end
