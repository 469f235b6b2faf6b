bodpga input stage transconductance bench
* ----------------------------------------------------------------------------
* input.sp : transconductance of the input stage into M6
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga.spice
.include benches/stimulus.inc

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The leaves are joined as in the core, with node S cut open between RS and
* the M6 drains for the current probes.
Vsup  vdd  0  dc {vdd}
Vsig  sig  0  dc 0 ac 1
xfix  vdd 0 sig inp inn outp outn ibias degen load0 load1 load2 load3 bodpga_fixture
+     code={code}

xinput   vdd 0 inp inn a_p a_n s_p s_n vbp degen                  bodpga_input
xoutput  vdd 0 inp inn a_p a_n s6_p s6_n outp outn pgate d_p d_n  bodpga_output
xmatrix  vdd 0 outp outn load0 load1 load2 load3                  bodpga_matrix
xcmfb    vdd 0 outp outn vref vbn pgate                           bodpga_cmfb
xbias    vdd 0 ibias vbp vbn vref                                 bodpga_bias
xdac     vdd 0 d_p d_n vbn 0 0 0 0 0 0 0 0                        bodpga_dac
xcmp     vdd 0 outp outn 0 0 cmp                                  bodpga_cmp
xwires   0 a_p a_n s_p s_n d_p d_n outp outn pgate vbp vbn vref   bodpga_wires

* M6 drain currents
Vm6_p    s_p   s6_p  dc 0
Vm6_n    s_n   s6_n  dc 0

.save v(sig) i(vm6_p) i(vm6_n)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

ac dec 20 100k 1g
let gm = (i(vm6_p) - i(vm6_n)) / v(sig)
wrdata input.dat gm
.endc

.end
