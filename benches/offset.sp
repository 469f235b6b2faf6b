bodpga offset bench
* ----------------------------------------------------------------------------
* offset.sp : input-referred offset and trim share of the 20 dB code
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

* Trim pins at word zero, sense and strobe low. sgn and mag4 are sources,
* so that one operating point reads the step of the probe word.
Vsgn  sgn  0  dc 0
Vmag4 mag4 0  dc 0
xdut  vdd 0 inp inn outp outn ibias degen load0 load1 load2 load3
+     sgn 0 0 0 0 0 mag4 0 0 0 cmp bodpga

.save v(outp) v(outn) v(sig)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
* Full scale of the trim word, the stage ahead's offset at the input
let full_scale  = 63
let stage_ahead = 3m
let probe_word  = 16

option klu
op
let output_offset = v(outp) - v(outn)
set output_offset_v = $&output_offset

ac lin 1 100k 100k
let gain   = mag((v(outp) - v(outn)) / v(sig))
let vos_mv = 1e3 * $output_offset_v / gain
print vos_mv

* Output step of one unit, from the probe word of 16 units
let level = @vsup[dc]
alter vsgn dc = $&level
alter vmag4 dc = $&level
op
let unit_v = (v(outp) - v(outn) - $output_offset_v) / probe_word
set unit_v = $&unit_v
alter vsgn dc = 0
alter vmag4 dc = 0

* The stage ahead's offset, in units
alter vsig dc = $&stage_ahead
op
let stage_units = abs((v(outp) - v(outn) - $output_offset_v) / $unit_v)
alter vsig dc = 0

* Untrimmed offset as a share of the full scale left after the stage ahead.
* It keeps its sign, so that the sigma over samples is the offset's own.
let offset_units = $output_offset_v / $unit_v
let range_share  = offset_units / (full_scale - stage_units)
let unit_mv      = 1e3 * abs($unit_v)
print unit_mv stage_units offset_units range_share
.endc

.end
