bodpga pair gain bench
* ----------------------------------------------------------------------------
* pair_gain.sp : both channels' transfers at 2 MHz
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga_iq.spice
.include benches/stimulus.inc

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The I fixture brings the bias, the code pins and 2 pF on I's outputs.
* Q takes the same source through its own 1 kOhm pair and 2 pF loads.
Vsup  vdd  0  dc {vdd}
Vsig  sig  0  dc 0 ac 1
xfix  vdd 0 sig inp_i inn_i outp_i outn_i ibias degen load0 load1 load2 load3
+     bodpga_fixture code={code}
Vcmq    cmq   0    dc 0.9
Esrcqp  srcqp cmq  sig 0  0.5
Esrcqn  srcqn cmq  sig 0 -0.5
Rsrcqp  srcqp inp_q  1k
Rsrcqn  srcqn inn_q  1k
Cloadqp outp_q 0 2p
Cloadqn outn_q 0 2p

* Trim hardware at word zero, sense and strobe low
xdut  vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q ibias degen
+     load0 load1 load2 load3
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cmp_i cmp_q bodpga_iq

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(sig)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

ac lin 1 2meg 2meg
let vout_i = v(outp_i) - v(outn_i)
let vout_q = v(outp_q) - v(outn_q)
let vin    = v(sig)
wrdata pair_gain.dat vout_i vout_q vin
.endc

.end
