bodpga startup bench
* ----------------------------------------------------------------------------
* startup.sp : output common mode from power-up
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga.spice
.include benches/stimulus.inc

.param ramp = 1u

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
Vsup  vdd  0  dc {vdd} pwl(0 0 {ramp} {vdd})
Vsig  sig  0  dc 0
xfix  vdd 0 sig inp inn outp outn ibias degen load0 load1 load2 load3 bodpga_fixture
+     code=7 ramp={ramp}
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp inn outp outn ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 cmp bodpga

.save v(outp) v(outn) v(xdut.vref)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

* A 10 ns step moved each settling time by under 2 ns against a 2 ns step
* at ss_cold, against a limit of 10 us.
option klu
tran 2n 12u 0 10n
* vref is the target of the loop, for a check of the final level
let vcm  = (v(outp) + v(outn)) / 2
let vref = v(xdut.vref)
wrdata startup.dat vcm vref
.endc

.end
