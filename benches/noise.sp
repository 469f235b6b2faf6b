bodpga noise bench
* ----------------------------------------------------------------------------
* noise.sp : output noise and gain of the 20 dB code
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga.spice
.include benches/stimulus.inc

* KLU gives wrong noise results, so keep the sparse solver here.
.option sparse

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The source resistors are noiseless because the row excludes the source.
Vsup  vdd  0  dc {vdd}
Vsig  sig  0  dc 0 ac 1
xfix  vdd 0 sig inp inn outp outn ibias degen load0 load1 load2 load3 bodpga_fixture
+     code=7 noisy=0
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp inn outp outn ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 cmp bodpga

.save v(outp) v(outn) v(sig) onoise_spectrum onoise_total

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Both sweeps must share their frequency points.
.control
set wr_singlescale
set wr_vecnames

noise v(outp, outn) vsig dec 20 100k 100meg
setplot noise1
let onoise = onoise_spectrum
wrdata noise.dat onoise

ac dec 20 100k 100meg
let vout = v(outp) - v(outn)
let vin  = v(sig)
wrdata gain.dat vout vin
.endc

.end
