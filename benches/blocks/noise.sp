bodpga block noise bench
* ----------------------------------------------------------------------------
* noise.sp : output noise of each device at 2 MHz, 20 dB code
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga.spice
.include benches/stimulus.inc

* KLU gives wrong noise results, so keep the sparse solver here.
.option sparse

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The source resistors are noiseless, as in the noise row.
Vsup  vdd  0  dc {vdd}
Vsig  sig  0  dc 0 ac 1
xfix  vdd 0 sig inp inn outp outn ibias degen load0 load1 load2 load3 bodpga_fixture
+     code=7 noisy=0
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp inn outp outn ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 cmp bodpga

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* One point with a summary keeps each device's contribution, in V/rtHz at
* the output, as a vector of its own.
.control
noise v(outp, outn) vsig lin 1 2meg 2meg 1
setplot noise1
print all > noise_devices.txt
.endc

.end
