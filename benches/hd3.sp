bodpga hd3 bench
* ----------------------------------------------------------------------------
* hd3.sp : third harmonic at 0.6 Vpp differential output
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga.spice
.include benches/stimulus.inc

.param ramp = 1u

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The tone amplitude is levelled from the measured gain before the transient.
Vsup  vdd  0  dc {vdd} pwl(0 0 {ramp} {vdd})
Vsig  sig  0  dc 0 ac 1 sin(0 10m 2meg)
xfix  vdd 0 sig inp inn outp outn ibias degen load0 load1 load2 load3 bodpga_fixture
+     code={code} ramp={ramp}
* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp inn outp outn ibias degen load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 cmp bodpga

.save v(outp) v(outn) v(sig)
.save v(xdut.xchannel.a_p) v(xdut.xchannel.a_n)
.save v(xdut.xchannel.s_p) v(xdut.xchannel.s_n)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

* Gain at the tone
ac lin 1 2meg 2meg
let gain      = mag((v(outp) - v(outn)) / v(sig))
let amplitude = 0.3 / gain
alter @vsig[sin] = [ 0 $&amplitude 2meg ]

* The record starts after start-up and holds nine periods.
* A 2.5 ns step holds 67 points a period of the third harmonic, and HD3
* moved by under 0.01 dB against a 1 ns step at ss_cold.
option klu
tran 1n 6u 1.5u 2.5n
let vout = v(outp) - v(outn)
wrdata hd3.dat vout

* Stack headroom, lower of the two sides
let vs_p       = vecmin(v(xdut.xchannel.s_p))
let vs_n       = vecmin(v(xdut.xchannel.s_n))
let vds1_p     = vecmin(v(xdut.xchannel.a_p) - v(xdut.xchannel.s_p))
let vds1_n     = vecmin(v(xdut.xchannel.a_n) - v(xdut.xchannel.s_n))
let vs_min_v   = (vs_p + vs_n - abs(vs_p - vs_n)) / 2
let vds1_min_v = (vds1_p + vds1_n - abs(vds1_p - vds1_n)) / 2
print vs_min_v vds1_min_v
.endc

.end
