* ----------------------------------------------------------------------------
* stimulus.inc : input, bias, code pins and loads of the PGA
* ----------------------------------------------------------------------------

* In a transient every level rises with the supply over ramp. Benches
* without one keep the default, a 10 ns edge on the pins.
.subckt bodpga_fixture vdd vss vin inp inn outp outn ibias degen load0 load1 load2 load3
+ params: code=7 cload=2p ramp=10n noisy=1

* ----------------------------------------------------------------------------
* Pin levels of the gain code
* ----------------------------------------------------------------------------
* Code -1 is the 0 dB extension with every shunt on.
.param shunts_on   = {code < 0 ? 4 : 3 - (code - 4 * floor(code / 4))}
.param degen_level = {code <= 3 ? vdd : 0}
.param load0_level = {shunts_on > 0 ? vdd : 0}
.param load1_level = {shunts_on > 1 ? vdd : 0}
.param load2_level = {shunts_on > 2 ? vdd : 0}
.param load3_level = {shunts_on > 3 ? vdd : 0}

* ----------------------------------------------------------------------------
* Channel filter output
* ----------------------------------------------------------------------------
Vcm     cm      vss  dc 0.9 pwl(0 0 {ramp} 0.9)
Esrcp   srcp    cm   vin vss  0.5
Esrcn   srcn    cm   vin vss -0.5
Rsrcp   srcp    inp  1k noisy={noisy}
Rsrcn   srcn    inn  1k noisy={noisy}

* ----------------------------------------------------------------------------
* Bias current
* ----------------------------------------------------------------------------
Ibias   vdd     ibias  dc 10u pwl(0 0 {ramp} 10u)
Rbias   vdd     ibias  10meg

* ----------------------------------------------------------------------------
* Code pins
* ----------------------------------------------------------------------------
Vdegen  pdegen  vss  dc {degen_level} pwl(0 0 {ramp} {degen_level})
Vload0  pload0  vss  dc {load0_level} pwl(0 0 {ramp} {load0_level})
Vload1  pload1  vss  dc {load1_level} pwl(0 0 {ramp} {load1_level})
Vload2  pload2  vss  dc {load2_level} pwl(0 0 {ramp} {load2_level})
Vload3  pload3  vss  dc {load3_level} pwl(0 0 {ramp} {load3_level})
Rdegen  pdegen  degen  1k
Rload0  pload0  load0  1k
Rload1  pload1  load1  1k
Rload2  pload2  load2  1k
Rload3  pload3  load3  1k

* ----------------------------------------------------------------------------
* Sampling ADC loads
* ----------------------------------------------------------------------------
Cloadp  outp    vss  {cload}
Cloadn  outn    vss  {cload}

.ends bodpga_fixture
