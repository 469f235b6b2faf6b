bodpga comparator bench
* ----------------------------------------------------------------------------
* cmp.sp : offset, decision time and load of the comparator
* ----------------------------------------------------------------------------

.param half = {vdd / 2}

* ----------------------------------------------------------------------------
* Channel outputs
* ----------------------------------------------------------------------------
* Each output is the PGA's: about 5 kOhm (RL,eff) and its 2 pF ADC load.
* Vdiff holds the searched input, and Vstep adds 1 mV of either sign to it
* from 335 ns, a clock low ahead of each decision.
Vsup     vdd       0         dc {vdd}
Vcm      cm        0         dc {half}
Vdiff    diff      0         dc 0
Vstep    step      diff      dc 0 pwl(0 0 335n 0 336n -1m 460n -1m 461n 1m 585n 1m 586n -1m)
Esrcp    srcp      cm        step 0  0.5
Esrcn    srcn      cm        step 0 -0.5
Vac      srcp      acp       dc 0 ac 1
Rsrcp    acp       outp_net  5k
Rsrcn    srcn      outn_net  5k
Cloadp   outp_net  0         2p
Cloadn   outn_net  0         2p
Vprobe   outp_net  outp      dc 0
Vshort   outn_net  outn      dc 0

* ----------------------------------------------------------------------------
* Digital pins through kit inverters
* ----------------------------------------------------------------------------
* The inverters have their own supply, so that Vsup feeds the comparator
* alone. clk is high for one 62.5 ns period at 20, 145, 270, 395, 520 and
* 645 ns. sense is high except from 710 to 800 ns, and Vsns_off holds it
* low for the load with sense low.
Vdrv     drv       0         dc {vdd}
Vdrv_vss drv_vss   0         dc 0
Vclk_in  clk_in    0         dc {vdd} pwl(0 {vdd}
+        20n  {vdd} 20.2n  0 82.5n  0 82.7n  {vdd}
+        145n {vdd} 145.2n 0 207.5n 0 207.7n {vdd}
+        270n {vdd} 270.2n 0 332.5n 0 332.7n {vdd}
+        395n {vdd} 395.2n 0 457.5n 0 457.7n {vdd}
+        520n {vdd} 520.2n 0 582.5n 0 582.7n {vdd}
+        645n {vdd} 645.2n 0 707.5n 0 707.7n {vdd})
Vsns_in  sns_in    sns_hold  dc 0 pwl(0 0 710n 0 710.2n {vdd} 800n {vdd} 800.2n 0)
Vsns_off sns_hold  0         dc 0
xclk     clk_in drv_vss drv_vss drv drv clk    sky130_fd_sc_hd__inv_1
xsns     sns_in drv_vss drv_vss drv drv sense  sky130_fd_sc_hd__inv_1

xdut     vdd 0 outp outn sense clk out  bodpga_cmp

.save v(out) v(clk) v(outp) v(outn) v(step) i(vsup) i(vprobe)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
let half  = @vcm[dc]
let vdd_v = @vsup[dc]
set half  = "$&half"
set vdd_v = "$&vdd_v"

* ----------------------------------------------------------------------------
* Load on outp at 2 MHz, clk low
* ----------------------------------------------------------------------------
alter vsns_off dc = $vdd_v
ac lin 1 2meg 2meg
let cin_open_ff = real(1e15 * imag(i(vprobe) / v(outp)) / (2 * pi * frequency))
print cin_open_ff

alter vsns_off dc = 0
ac lin 1 2meg 2meg
let cin_closed_ff = real(1e15 * imag(i(vprobe) / v(outp)) / (2 * pi * frequency))
print cin_closed_ff

* ----------------------------------------------------------------------------
* Offset
* ----------------------------------------------------------------------------
* Each trial makes two decisions on the same input and reads out at the
* edge that ends the second, as the controller samples it.
set toggles = 1
alter vdiff dc = -10e-3
tran 0.1n 207.5n
let out_end = v(out)[length(v(out)) - 1]
if out_end > $half
  set toggles = 0
end
alter vdiff dc = 10e-3
tran 0.1n 207.5n
let out_end = v(out)[length(v(out)) - 1]
if out_end < $half
  set toggles = 0
end

* 11 halvings of 20 mV leave a bracket of 0.01 mV
set low  = -10e-3
set high = 10e-3
repeat 11
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdiff dc = $middle
  tran 0.1n 207.5n
  let out_end = v(out)[length(v(out)) - 1]
  if out_end > $half
    set high = $middle
  else
    set low = $middle
  end
end
let bracket_mv = 1e3 * ($high - $low)
if bracket_mv > 0.02
  set toggles = 0
end

if $toggles = 0
  echo "offset search: out does not toggle within +-10 mV, no offset printed"
else
  let offset_mv = 1e3 * ($low + $high) / 2
  print offset_mv
end

* ----------------------------------------------------------------------------
* Decisions at 1 mV either side of the offset, kickback and idle current
* ----------------------------------------------------------------------------
* With a 1 mV step the decision at 395 ns sets out low, so the one at 520 ns
* must raise it and the one at 645 ns lower it again.
let centre = ($low + $high) / 2
set centre = "$&centre"
alter vdiff dc = $centre
tran 0.05n 900n

meas tran clk_rise_a when v(clk)=$half rise=5
meas tran out_rise_a when v(out)=$half rise=1 from=520n
meas tran clk_rise_b when v(clk)=$half rise=6
meas tran out_fall_b when v(out)=$half fall=1 from=645n
let decision_rise_ns = 1e9 * (out_rise_a - clk_rise_a)
let decision_fall_ns = 1e9 * (out_fall_b - clk_rise_b)
let decision_ns      = max(decision_rise_ns, decision_fall_ns)
print decision_rise_ns decision_fall_ns
print decision_ns

* The input is constant over the decision at 145 ns and the reset after it,
* so any differential change at the outputs is the comparator's.
let disturbance = abs(v(outp) - v(outn) - v(step))
meas tran kick_v    max  disturbance from=140n to=265n
meas tran kick_left find disturbance at=269n
let kickback_mv  = 1e3 * kick_v
let kick_left_uv = 1e6 * kick_left
print kickback_mv kick_left_uv

meas tran idle_a avg i(vsup) from=730n to=795n
let idle_na = -1e9 * idle_a
print idle_na

* Closing the gates charges the pair's gates from vss out of the outputs.
meas tran outp_low min v(outp) from=800n to=900n
let sense_dip_mv = 1e3 * ($half - outp_low)
print sense_dip_mv
.endc

.end
