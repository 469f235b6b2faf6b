bodpga stability bench
* ----------------------------------------------------------------------------
* stability.sp : gm-boost and common-mode loop gains by Tian probes
* ----------------------------------------------------------------------------

.include design/bodpga_channel.spice
.include design/bodpga.spice
.include benches/stimulus.inc

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The leaves are joined as in the core, with node A and pgate cut open
* for the probes. The x side of each cut feeds the loop's forward path.
Vsup  vdd  0  dc {vdd}
Vsig  sig  0  dc 0
xfix  vdd 0 sig inp inn outp outn ibias degen load0 load1 load2 load3 bodpga_fixture
+     code={code} cload={cload}

xinput   vdd 0 inp inn ay_p ay_n s_p s_n vbp degen                   bodpga_input
xoutput  vdd 0 inp inn ax_p ax_n s_p s_n outp outn pgate_x d_p d_n   bodpga_output
xmatrix  vdd 0 outp outn load0 load1 load2 load3                     bodpga_matrix
xcmfb    vdd 0 outp outn vref vbn pgate_y                            bodpga_cmfb
xbias    vdd 0 ibias vbp vbn vref                                    bodpga_bias
* Routing between blocks, as the core estimates it
xdac     vdd 0 d_p d_n vbn 0 0 0 0 0 0 0 0                           bodpga_dac
xcmp     vdd 0 outp outn 0 0 cmp                                     bodpga_cmp
xwires   0 ax_p ax_n s_p s_n d_p d_n outp outn pgate_x vbp vbn vref  bodpga_wires

* ----------------------------------------------------------------------------
* Tian probes
* ----------------------------------------------------------------------------
* Current is injected into the x side, where the voltage is also read.
Vprobe_p  ax_p     ay_p     dc 0 ac 0
Iprobe_p  0        ax_p     dc 0 ac 0
Vprobe_n  ax_n     ay_n     dc 0 ac 0
Iprobe_n  0        ax_n     dc 0 ac 0
Vprobe_g  pgate_x  pgate_y  dc 0 ac 0
Iprobe_g  0        pgate_x  dc 0 ac 0

.save v(ax_p) v(ax_n) v(pgate_x) i(vprobe_p) i(vprobe_n) i(vprobe_g)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Each loop takes a voltage and a current injection run. With
* x = 2 (i1 v2 - v1 i2) + v1 + i2 from those runs the return ratio is
* T = -1 / (1 - 1/x), positive at low frequency for negative feedback.
* Both A probes are driven together, in antiphase for the differential
* mode and in phase for the common mode, and read as half difference or
* half sum.
.control
set wr_singlescale
set wr_vecnames

* Differential mode
alter vprobe_p acmag   = 1
alter vprobe_n acmag   = 1
alter vprobe_n acphase = 180
option klu
ac dec 20 1k 10g
let v1 = (v(ax_p) - v(ax_n)) / 2
let i1 = (i(vprobe_p) - i(vprobe_n)) / 2
set voltage_run = $curplot

alter vprobe_p acmag   = 0
alter vprobe_n acmag   = 0
alter vprobe_n acphase = 0
alter iprobe_p acmag   = 1
alter iprobe_n acmag   = 1
alter iprobe_n acphase = 180
ac dec 20 1k 10g
let v2 = (v(ax_p) - v(ax_n)) / 2
let i2 = (i(vprobe_p) - i(vprobe_n)) / 2
let v1 = {$voltage_run}.v1
let i1 = {$voltage_run}.i1
let x  = 2 * (i1 * v2 - v1 * i2) + v1 + i2
let t  = -1 / (1 - 1 / x)
wrdata loop_dm.dat t

* Common mode
alter iprobe_p acmag   = 0
alter iprobe_n acmag   = 0
alter iprobe_n acphase = 0
alter vprobe_p acmag   = 1
alter vprobe_n acmag   = 1
ac dec 20 1k 10g
let v1 = (v(ax_p) + v(ax_n)) / 2
let i1 = (i(vprobe_p) + i(vprobe_n)) / 2
set voltage_run = $curplot

alter vprobe_p acmag   = 0
alter vprobe_n acmag   = 0
alter iprobe_p acmag   = 1
alter iprobe_n acmag   = 1
ac dec 20 1k 10g
let v2 = (v(ax_p) + v(ax_n)) / 2
let i2 = (i(vprobe_p) + i(vprobe_n)) / 2
let v1 = {$voltage_run}.v1
let i1 = {$voltage_run}.i1
let x  = 2 * (i1 * v2 - v1 * i2) + v1 + i2
let t  = -1 / (1 - 1 / x)
wrdata loop_cm.dat t

* Output common-mode loop through pgate
alter iprobe_p acmag   = 0
alter iprobe_n acmag   = 0
alter vprobe_g acmag   = 1
ac dec 20 1k 10g
let v1 = v(pgate_x)
let i1 = i(vprobe_g)
set voltage_run = $curplot

alter vprobe_g acmag   = 0
alter iprobe_g acmag   = 1
ac dec 20 1k 10g
let v2 = v(pgate_x)
let i2 = i(vprobe_g)
let v1 = {$voltage_run}.v1
let i1 = {$voltage_run}.i1
let x  = 2 * (i1 * v2 - v1 * i2) + v1 + i2
let t  = -1 / (1 - 1 / x)
wrdata loop_pgate.dat t
.endc

.end
