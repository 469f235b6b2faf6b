bodpga function bench
* ----------------------------------------------------------------------------
* function.sp : whole PGA from power-up with a 2 MHz tone
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga.spice
.include benches/stimulus.inc

.param ramp = 1u

* Tone for 0.3 Vpp differential output at the nominal gain of the code
.param tone = {0.15 / pwr(10, 0.125 * (code + 1))}

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
Vsup  vdd  0  dc {vdd} pwl(0 0 {ramp} {vdd})
Vsig  sig  0  dc 0 sin(0 {tone} 2meg)
xfix  vdd 0 sig inp inn outp outn ibias degen load0 load1 load2 load3 bodpga_fixture
+     code={code} ramp={ramp}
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

* A 5 ns step holds 100 points a period of the tone, and the gain moved by
* under 0.0001 dB against a 1 ns step at ss_cold.
option klu
tran 1n 20u 0 5n
let vout = v(outp) - v(outn)
let vin  = v(sig)
wrdata function.dat vout vin
.endc

.end
