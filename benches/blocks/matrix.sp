bodpga output node impedance bench
* ----------------------------------------------------------------------------
* matrix.sp : output node impedance of one load word with 2 pF
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga.spice
.include benches/stimulus.inc

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The input is held at its common mode through the source resistors.
Vsup  vdd  0  dc {vdd}
Vsig  sig  0  dc 0
xfix  vdd 0 sig inp inn outp outn ibias degen load0 load1 load2 load3 bodpga_fixture
+     code={code} cload=2p
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp inn outp outn ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 cmp bodpga

* Half an ampere into each output in antiphase, so the differential voltage
* reads as the single-ended impedance of the half circuit.
Itest_p  0  outp  dc 0 ac 0.5
Itest_n  0  outn  dc 0 ac 0.5 180

.save v(outp) v(outn)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

ac dec 20 100k 1g
let z = v(outp) - v(outn)
wrdata matrix.dat z
.endc

.end
