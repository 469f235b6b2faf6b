bodpga trim DAC bench
* ----------------------------------------------------------------------------
* dac.sp : step, carry, sign match and leakage of the trim DAC
* ----------------------------------------------------------------------------

.param word     = 0
.param sign     = 1
.param rounding = 0

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* vbn comes from a copy of the bias, fed as the channel feeds it. d_p and d_n
* are held at the Mc sources' voltage of the corner, d_level, which the
* channel's operating point gives with the inputs at 0.9 V.
Vsup   vdd    0       dc {vdd}
Ibias  vdd    ibias   dc 10u
Rbias  vdd    ibias   10meg
xbias  vdd 0 ibias vbp vbn vref bodpga_bias

* The probe in series with vbn reads the DAC's gate load
Vvbn   vbn    vbn_dac dc 0 ac 0
Vdp    d_p    0       dc {d_level} ac 0
Vdn    d_n    0       dc {d_level} ac 0

* Code pins
Vsgn   sgn    0  dc {vdd * sign}
Vhalf  half   0  dc {vdd * rounding}
Vmag0  mag0   0  dc {vdd * (floor(word / 1)  - 2 * floor(word / 2))}
Vmag1  mag1   0  dc {vdd * (floor(word / 2)  - 2 * floor(word / 4))}
Vmag2  mag2   0  dc {vdd * (floor(word / 4)  - 2 * floor(word / 8))}
Vmag3  mag3   0  dc {vdd * (floor(word / 8)  - 2 * floor(word / 16))}
Vmag4  mag4   0  dc {vdd * (floor(word / 16) - 2 * floor(word / 32))}
Vmag5  mag5   0  dc {vdd * (floor(word / 32) - 2 * floor(word / 64))}

xdac   vdd 0 d_p d_n vbn_dac sgn half mag0 mag1 mag2 mag3 mag4 mag5 bodpga_dac

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The DAC sinks from d_p and d_n, so each sink current is minus the source's.
.control
* Word zero, as the core runs: leakage and the load on each node
alterparam sign = 0
reset
op
let sink = -i(vdp)
set leak_p0 = $&sink
let sink = -i(vdn)
set leak_n0 = $&sink

alter vdp acmag = 1
ac lin 1 1meg 1meg
let cap_dp_ff = 1e15 * imag(-i(vdp)) / (2 * pi * 1meg)
print cap_dp_ff
alter vdp acmag = 0
alter vdn acmag = 1
ac lin 1 1meg 1meg
let cap_dn_ff = 1e15 * imag(-i(vdn)) / (2 * pi * 1meg)
print cap_dn_ff
alter vdn acmag = 0
alter vvbn acmag = 1
ac lin 1 1meg 1meg
let cap_vbn_pf = 1e12 * imag(i(vvbn) / v(vbn_dac)) / (2 * pi * 1meg)
print cap_vbn_pf
alter vvbn acmag = 0

alterparam sign = 1
reset
op
let sink = -i(vdp)
set leak_p1 = $&sink
let sink = -i(vdn)
set leak_n1 = $&sink
let leak_p = max(abs($leak_p0), abs($leak_p1))
let leak_n = max(abs($leak_n0), abs($leak_n1))
let leak_na = 1e9 * max(leak_p, leak_n)
print leak_na

* Words steered to d_p
alterparam word = 1
reset
op
let sink = -i(vdp)
set sink_1 = $&sink

alterparam word = 31
reset
op
let sink = -i(vdp)
set sink_31 = $&sink

alterparam word = 32
reset
op
let sink = -i(vdp)
set sink_32 = $&sink

alterparam word = 0
alterparam rounding = 1
reset
op
let sink = -i(vdp)
set sink_half = $&sink

* Full scale with the half unit leaves the units their lowest drain voltage.
* 100 mV less at d_p shows the room left above saturation.
alterparam word = 63
reset
op
let sink = -i(vdp)
set sink_full = $&sink
let low = v(d_p) - 0.1
alter vdp dc = $&low
op
let sink = -i(vdp)
let headroom_loss_pct = 100 * ($sink_full - sink) / $sink_full
print headroom_loss_pct

alterparam rounding = 0
reset
op
let sink = -i(vdp)
set sink_63 = $&sink

* The same word steered to d_n
alterparam sign = 0
reset
op
let sink = -i(vdn)
set sink_63_n = $&sink

* step_ua is word 1 less word 0, and the half unit is judged against it.
* The carry is judged in steps of the mean unit, full scale over 63.
let step_ua        = 1e6 * ($sink_1 - $leak_p1)
let fullscale_ua   = 1e6 * ($sink_63 - $leak_p1)
let half_ua        = 1e6 * ($sink_half - $leak_p1)
let half_step      = half_ua / step_ua
let carry_dnl_lsb  = 63 * ($sink_32 - $sink_31) / ($sink_63 - $leak_p1) - 1
let sign_error_pct = 100 * ($sink_63_n - $sink_63) / $sink_63
print step_ua fullscale_ua half_ua half_step carry_dnl_lsb sign_error_pct
.endc

.end
