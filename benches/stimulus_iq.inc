* ----------------------------------------------------------------------------
* stimulus_iq.inc : inputs, bias, code pins and loads of the I/Q pair
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Fixture with static code pins
* ----------------------------------------------------------------------------
.subckt bodpga_iq_fixture vdd vss vin_i vin_q inp_i inn_i inp_q inn_q
+ outp_i outn_i outp_q outn_q ibias degen load0 load1 load2 load3
+ params: code=7 cload=2p ramp=10n noisy=1

* Code -1 is the 0 dB extension with every shunt on.
.param shunts_on   = {code < 0 ? 4 : 3 - (code - 4 * floor(code / 4))}
.param degen_level = {code <= 3 ? vdd : 0}
.param load0_level = {shunts_on > 0 ? vdd : 0}
.param load1_level = {shunts_on > 1 ? vdd : 0}
.param load2_level = {shunts_on > 2 ? vdd : 0}
.param load3_level = {shunts_on > 3 ? vdd : 0}

xsources vdd vss vin_i vin_q inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q
+        ibias bodpga_iq_sources cload={cload} ramp={ramp} noisy={noisy}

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

.ends bodpga_iq_fixture

* ----------------------------------------------------------------------------
* Inputs, bias and loads
* ----------------------------------------------------------------------------
* Each channel has its own differential input, vin_i or vin_q. A channel
* whose input is tied to ground sits at 0.9 V through its 1 kOhm per side.
* In a transient every level rises with the supply over ramp, or starts
* settled where a run begins at the operating point.
.subckt bodpga_iq_sources vdd vss vin_i vin_q inp_i inn_i inp_q inn_q
+ outp_i outn_i outp_q outn_q ibias
+ params: cload=2p ramp=10n noisy=1 settled=0

* Channel filter outputs
Vcm     cm      vss  dc 0.9 pwl(0 {0.9 * settled} {ramp} 0.9)

Esrcp_i srcp_i  cm   vin_i vss  0.5
Esrcn_i srcn_i  cm   vin_i vss -0.5
Rsrcp_i srcp_i  inp_i  1k noisy={noisy}
Rsrcn_i srcn_i  inn_i  1k noisy={noisy}

Esrcp_q srcp_q  cm   vin_q vss  0.5
Esrcn_q srcn_q  cm   vin_q vss -0.5
Rsrcp_q srcp_q  inp_q  1k noisy={noisy}
Rsrcn_q srcn_q  inn_q  1k noisy={noisy}

* Bias current
Ibias   vdd     ibias  dc 10u pwl(0 {10u * settled} {ramp} 10u)
Rbias   vdd     ibias  10meg

* Sampling ADC loads
Cloadp_i  outp_i  vss  {cload}
Cloadn_i  outn_i  vss  {cload}
Cloadp_q  outp_q  vss  {cload}
Cloadn_q  outn_q  vss  {cload}

.ends bodpga_iq_sources
