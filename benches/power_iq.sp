bodpga power_iq bench
* ----------------------------------------------------------------------------
* power_iq.sp : supply power of the pair at the 20 dB code
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga_iq.spice
.include benches/stimulus_iq.inc

.param ramp = 1u

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* Vsup feeds both channels, the bias current source and its 10 MOhm.
Vsup  vdd  0  dc {vdd} pwl(0 0 {ramp} {vdd})
xfix  vdd 0 0 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+     ibias degen load0 load1 load2 load3 bodpga_iq_fixture code=7 ramp={ramp}
* Every DAC unit draws its current at any word, into sum or dump, so the
* full-scale words of each sign only choose where it flows. The clock is
* stopped and sense open, as after a calibration.
xdut  vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+     ibias degen load0 load1 load2 load3
+     vdd vdd vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd 0 0 0 cmp_i cmp_q bodpga_iq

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
