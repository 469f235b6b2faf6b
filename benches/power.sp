bodpga power bench
* ----------------------------------------------------------------------------
* power.sp : supply power of the 20 dB code
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga.spice
.include benches/stimulus.inc

.param ramp = 1u

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* Vsup feeds the core, the bias current source and its 10 MOhm.
Vsup  vdd  0  dc {vdd} pwl(0 0 {ramp} {vdd})
Vsig  sig  0  dc 0
xfix  vdd 0 sig inp inn outp outn ibias degen load0 load1 load2 load3 bodpga_fixture
+     code=7 ramp={ramp}
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp inn outp outn ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 cmp bodpga

.save v(vdd) i(vsup)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The record holds the last 5 us, resampled evenly for the average.
.control
option klu
tran 10n 11u 6u 10n
let supply_mw = -1e3 * v(vdd) * i(vsup)
linearize supply_mw
let power_mw = mean(supply_mw)
print power_mw
.endc

.end
