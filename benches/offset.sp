bodpga offset bench
* ----------------------------------------------------------------------------
* offset.sp : input-referred offset of the 20 dB code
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
+     code=7
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp inn outp outn ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 cmp bodpga

.save v(outp) v(outn) v(sig)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
op
let output_offset = v(outp) - v(outn)
set output_offset_v = $&output_offset

ac lin 1 100k 100k
let gain   = mag((v(outp) - v(outn)) / v(sig))
let vos_mv = 1e3 * $output_offset_v / gain
print vos_mv
.endc

.end
