bodpga wide gain sweep
* ----------------------------------------------------------------------------
* gain_sweep.sp : response of one code from 100 kHz to 1 GHz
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
+     code={code} cload=2p
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp inn outp outn ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 cmp bodpga

.save v(outp) v(outn) v(sig)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The file keeps the name of the ac bench so that its post reads it.
.control
set wr_singlescale
set wr_vecnames

ac dec 20 100k 1g
let vout = v(outp) - v(outn)
let vin  = v(sig)
wrdata ac.dat vout vin
.endc

.end
