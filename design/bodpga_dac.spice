* ----------------------------------------------------------------------------
* bodpga_dac.spice : trim current sinks, sign and six binary bits
* ----------------------------------------------------------------------------
* Typed out by design/bodpga_dac.py, the source to edit.

.subckt bodpga_dac vdd vss d_p d_n vbn sgn half mag0 mag1 mag2 mag3 mag4 mag5

* ----------------------------------------------------------------------------
* Make-before-break drivers
* ----------------------------------------------------------------------------
* Every pin drives a pair of gates, on and off, from a NAND latch.
* Each output falls only once the other is high, and slowly through
* its weak stack, so a switch opens only after its partner has
* closed, and a unit's drain never floats into triode.

XIsgn_n   sgn_bar   sgn       vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ inverter, one gate load
XIsgn_p   sgn_bar   sgn       vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ inverter, one gate load
XFsgn_na  sgn_off   sgn       sgn_fm  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XFsgn_nb  sgn_fm    sgn_on    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once on is high
XFsgn_pa  sgn_off   sgn       vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XFsgn_pb  sgn_off   sgn_on    vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNsgn_na  sgn_nm    sgn_bar   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XNsgn_nb  sgn_on    sgn_off   sgn_nm  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once off is high
XNsgn_pa  sgn_on    sgn_bar   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNsgn_pb  sgn_on    sgn_off   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise

XIhalf_n  half_bar  half      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ inverter, one gate load
XIhalf_p  half_bar  half      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ inverter, one gate load
XFhalf_na half_off  half      half_fm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XFhalf_nb half_fm   half_on   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once on is high
XFhalf_pa half_off  half      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XFhalf_pb half_off  half_on   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNhalf_na half_nm   half_bar  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XNhalf_nb half_on   half_off  half_nm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once off is high
XNhalf_pa half_on   half_bar  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNhalf_pb half_on   half_off  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise

XImag0_n  mag0_bar  mag0      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ inverter, one gate load
XImag0_p  mag0_bar  mag0      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ inverter, one gate load
XFmag0_na mag0_off  mag0      mag0_fm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XFmag0_nb mag0_fm   mag0_on   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once on is high
XFmag0_pa mag0_off  mag0      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XFmag0_pb mag0_off  mag0_on   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag0_na mag0_nm   mag0_bar  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XNmag0_nb mag0_on   mag0_off  mag0_nm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once off is high
XNmag0_pa mag0_on   mag0_bar  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag0_pb mag0_on   mag0_off  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise

XImag1_n  mag1_bar  mag1      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ inverter, one gate load
XImag1_p  mag1_bar  mag1      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ inverter, one gate load
XFmag1_na mag1_off  mag1      mag1_fm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XFmag1_nb mag1_fm   mag1_on   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once on is high
XFmag1_pa mag1_off  mag1      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XFmag1_pb mag1_off  mag1_on   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag1_na mag1_nm   mag1_bar  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XNmag1_nb mag1_on   mag1_off  mag1_nm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once off is high
XNmag1_pa mag1_on   mag1_bar  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag1_pb mag1_on   mag1_off  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise

XImag2_n  mag2_bar  mag2      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ inverter, one gate load
XImag2_p  mag2_bar  mag2      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ inverter, one gate load
XFmag2_na mag2_off  mag2      mag2_fm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XFmag2_nb mag2_fm   mag2_on   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once on is high
XFmag2_pa mag2_off  mag2      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XFmag2_pb mag2_off  mag2_on   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag2_na mag2_nm   mag2_bar  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XNmag2_nb mag2_on   mag2_off  mag2_nm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once off is high
XNmag2_pa mag2_on   mag2_bar  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag2_pb mag2_on   mag2_off  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise

XImag3_n  mag3_bar  mag3      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ inverter, one gate load
XImag3_p  mag3_bar  mag3      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ inverter, one gate load
XFmag3_na mag3_off  mag3      mag3_fm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XFmag3_nb mag3_fm   mag3_on   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once on is high
XFmag3_pa mag3_off  mag3      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XFmag3_pb mag3_off  mag3_on   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag3_na mag3_nm   mag3_bar  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XNmag3_nb mag3_on   mag3_off  mag3_nm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once off is high
XNmag3_pa mag3_on   mag3_bar  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag3_pb mag3_on   mag3_off  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise

XImag4_n  mag4_bar  mag4      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ inverter, one gate load
XImag4_p  mag4_bar  mag4      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ inverter, one gate load
XFmag4_na mag4_off  mag4      mag4_fm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XFmag4_nb mag4_fm   mag4_on   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once on is high
XFmag4_pa mag4_off  mag4      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XFmag4_pb mag4_off  mag4_on   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag4_na mag4_nm   mag4_bar  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XNmag4_nb mag4_on   mag4_off  mag4_nm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once off is high
XNmag4_pa mag4_on   mag4_bar  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag4_pb mag4_on   mag4_off  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise

XImag5_n  mag5_bar  mag5      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ inverter, one gate load
XImag5_p  mag5_bar  mag5      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ inverter, one gate load
XFmag5_na mag5_off  mag5      mag5_fm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XFmag5_nb mag5_fm   mag5_on   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once on is high
XFmag5_pa mag5_off  mag5      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XFmag5_pb mag5_off  mag5_on   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag5_na mag5_nm   mag5_bar  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ weak stack, slow fall
XNmag5_nb mag5_on   mag5_off  mag5_nm vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ falls only once off is high
XNmag5_pa mag5_on   mag5_bar  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise
XNmag5_pb mag5_on   mag5_off  vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  as=0.58   ad=0.58   ps=4.58  pd=4.58  $ fast rise

* ----------------------------------------------------------------------------
* Sign steering
* ----------------------------------------------------------------------------
* The whole selected current, 47.6 uA at full scale, passes one of these.
XSP       d_p       sgn_on    sum     vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 as=1.16   ad=1.16   ps=8.58  pd=8.58  $ about 10 mV at full scale
XSN       d_n       sgn_off   sum     vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 as=1.16   ad=1.16   ps=8.58  pd=8.58  $ about 10 mV at full scale

* ----------------------------------------------------------------------------
* Dump holder
* ----------------------------------------------------------------------------
* dump takes every unit that is not steered to sum, up to 47.6 uA.
* An nMOS follower holds it near d_p and d_n: lvt pMOS followers on
* d_p and d_n lift their level into z, and the holder drops it
* again. Only gates touch d_p and d_n, so they carry no current.
XMB_0     bias_p    vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ a unit, 0.75 uA from vbn
XMB_1     bias_p    vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ a unit, 0.75 uA from vbn
XMP_0     bias_p    bias_p    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=2    as=0.29   ad=0.29   ps=2.58  pd=2.58  $ long diode, low mismatch
XMP_1     z         bias_p    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=2    as=0.29   ad=0.29   ps=2.58  pd=2.58  $ copies 1.5 uA into z
XFP       vss       d_p       z       vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    as=0.29   ad=0.29   ps=2.58  pd=2.58  $ its VSG matches the holder's VGS
XFN       vss       d_n       z       vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    as=0.29   ad=0.29   ps=2.58  pd=2.58  $ its VSG matches the holder's VGS
XH_0      vdd       z         dump    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 32 um in all, dump within 0.1 V of d
XH_1      vdd       z         dump    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 32 um in all, dump within 0.1 V of d
XH_2      vdd       z         dump    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 32 um in all, dump within 0.1 V of d
XH_3      vdd       z         dump    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 32 um in all, dump within 0.1 V of d
XH_4      vdd       z         dump    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 32 um in all, dump within 0.1 V of d
XH_5      vdd       z         dump    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 32 um in all, dump within 0.1 V of d
XH_6      vdd       z         dump    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 32 um in all, dump within 0.1 V of d
XH_7      vdd       z         dump    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 32 um in all, dump within 0.1 V of d

* ----------------------------------------------------------------------------
* Unit sinks and their switch pairs
* ----------------------------------------------------------------------------
* The unit mirrors the bias diode (16/2 at 10 uA) into 0.75 uA, and L of
* 5.5 holds that ratio within 6% over the corners. Its 15.7 um2 of gate
* gives a current sigma near 1.4%, so the major carry, 32 units against
* 31, has a DNL sigma near sqrt(63) x 1.4% = 0.11 step.
* Each unit has its own pair, so every unit drops the same few mV and
* the groups stay exact counts of units. L of 0.5 keeps the off switches
* at pA at ff_hot. Every unit draws its current at any word, into sum
* or into dump, so the charge on vbn does not follow the word.

* mag0, 1 unit
XS0_0     sum       mag0_on   u0_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD0_0     dump      mag0_off  u0_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU0_0     u0_0      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* mag1, 2 units
XS1_0     sum       mag1_on   u1_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD1_0     dump      mag1_off  u1_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU1_0     u1_0      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS1_1     sum       mag1_on   u1_1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD1_1     dump      mag1_off  u1_1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU1_1     u1_1      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* mag2, 4 units
XS2_0     sum       mag2_on   u2_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD2_0     dump      mag2_off  u2_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU2_0     u2_0      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS2_1     sum       mag2_on   u2_1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD2_1     dump      mag2_off  u2_1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU2_1     u2_1      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS2_2     sum       mag2_on   u2_2    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD2_2     dump      mag2_off  u2_2    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU2_2     u2_2      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS2_3     sum       mag2_on   u2_3    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD2_3     dump      mag2_off  u2_3    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU2_3     u2_3      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* mag3, 8 units
XS3_0     sum       mag3_on   u3_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD3_0     dump      mag3_off  u3_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_0     u3_0      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_1     sum       mag3_on   u3_1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD3_1     dump      mag3_off  u3_1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_1     u3_1      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_2     sum       mag3_on   u3_2    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD3_2     dump      mag3_off  u3_2    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_2     u3_2      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_3     sum       mag3_on   u3_3    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD3_3     dump      mag3_off  u3_3    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_3     u3_3      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_4     sum       mag3_on   u3_4    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD3_4     dump      mag3_off  u3_4    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_4     u3_4      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_5     sum       mag3_on   u3_5    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD3_5     dump      mag3_off  u3_5    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_5     u3_5      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_6     sum       mag3_on   u3_6    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD3_6     dump      mag3_off  u3_6    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_6     u3_6      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS3_7     sum       mag3_on   u3_7    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD3_7     dump      mag3_off  u3_7    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU3_7     u3_7      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* mag4, 16 units
XS4_0     sum       mag4_on   u4_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_0     dump      mag4_off  u4_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_0     u4_0      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_1     sum       mag4_on   u4_1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_1     dump      mag4_off  u4_1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_1     u4_1      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_2     sum       mag4_on   u4_2    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_2     dump      mag4_off  u4_2    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_2     u4_2      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_3     sum       mag4_on   u4_3    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_3     dump      mag4_off  u4_3    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_3     u4_3      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_4     sum       mag4_on   u4_4    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_4     dump      mag4_off  u4_4    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_4     u4_4      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_5     sum       mag4_on   u4_5    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_5     dump      mag4_off  u4_5    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_5     u4_5      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_6     sum       mag4_on   u4_6    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_6     dump      mag4_off  u4_6    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_6     u4_6      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_7     sum       mag4_on   u4_7    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_7     dump      mag4_off  u4_7    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_7     u4_7      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_8     sum       mag4_on   u4_8    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_8     dump      mag4_off  u4_8    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_8     u4_8      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_9     sum       mag4_on   u4_9    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_9     dump      mag4_off  u4_9    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_9     u4_9      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_10    sum       mag4_on   u4_10   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_10    dump      mag4_off  u4_10   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_10    u4_10     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_11    sum       mag4_on   u4_11   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_11    dump      mag4_off  u4_11   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_11    u4_11     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_12    sum       mag4_on   u4_12   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_12    dump      mag4_off  u4_12   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_12    u4_12     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_13    sum       mag4_on   u4_13   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_13    dump      mag4_off  u4_13   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_13    u4_13     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_14    sum       mag4_on   u4_14   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_14    dump      mag4_off  u4_14   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_14    u4_14     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS4_15    sum       mag4_on   u4_15   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD4_15    dump      mag4_off  u4_15   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU4_15    u4_15     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* mag5, 32 units
XS5_0     sum       mag5_on   u5_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_0     dump      mag5_off  u5_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_0     u5_0      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_1     sum       mag5_on   u5_1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_1     dump      mag5_off  u5_1    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_1     u5_1      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_2     sum       mag5_on   u5_2    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_2     dump      mag5_off  u5_2    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_2     u5_2      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_3     sum       mag5_on   u5_3    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_3     dump      mag5_off  u5_3    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_3     u5_3      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_4     sum       mag5_on   u5_4    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_4     dump      mag5_off  u5_4    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_4     u5_4      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_5     sum       mag5_on   u5_5    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_5     dump      mag5_off  u5_5    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_5     u5_5      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_6     sum       mag5_on   u5_6    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_6     dump      mag5_off  u5_6    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_6     u5_6      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_7     sum       mag5_on   u5_7    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_7     dump      mag5_off  u5_7    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_7     u5_7      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_8     sum       mag5_on   u5_8    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_8     dump      mag5_off  u5_8    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_8     u5_8      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_9     sum       mag5_on   u5_9    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_9     dump      mag5_off  u5_9    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_9     u5_9      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_10    sum       mag5_on   u5_10   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_10    dump      mag5_off  u5_10   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_10    u5_10     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_11    sum       mag5_on   u5_11   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_11    dump      mag5_off  u5_11   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_11    u5_11     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_12    sum       mag5_on   u5_12   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_12    dump      mag5_off  u5_12   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_12    u5_12     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_13    sum       mag5_on   u5_13   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_13    dump      mag5_off  u5_13   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_13    u5_13     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_14    sum       mag5_on   u5_14   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_14    dump      mag5_off  u5_14   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_14    u5_14     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_15    sum       mag5_on   u5_15   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_15    dump      mag5_off  u5_15   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_15    u5_15     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_16    sum       mag5_on   u5_16   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_16    dump      mag5_off  u5_16   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_16    u5_16     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_17    sum       mag5_on   u5_17   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_17    dump      mag5_off  u5_17   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_17    u5_17     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_18    sum       mag5_on   u5_18   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_18    dump      mag5_off  u5_18   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_18    u5_18     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_19    sum       mag5_on   u5_19   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_19    dump      mag5_off  u5_19   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_19    u5_19     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_20    sum       mag5_on   u5_20   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_20    dump      mag5_off  u5_20   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_20    u5_20     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_21    sum       mag5_on   u5_21   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_21    dump      mag5_off  u5_21   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_21    u5_21     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_22    sum       mag5_on   u5_22   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_22    dump      mag5_off  u5_22   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_22    u5_22     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_23    sum       mag5_on   u5_23   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_23    dump      mag5_off  u5_23   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_23    u5_23     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_24    sum       mag5_on   u5_24   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_24    dump      mag5_off  u5_24   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_24    u5_24     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_25    sum       mag5_on   u5_25   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_25    dump      mag5_off  u5_25   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_25    u5_25     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_26    sum       mag5_on   u5_26   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_26    dump      mag5_off  u5_26   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_26    u5_26     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_27    sum       mag5_on   u5_27   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_27    dump      mag5_off  u5_27   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_27    u5_27     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_28    sum       mag5_on   u5_28   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_28    dump      mag5_off  u5_28   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_28    u5_28     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_29    sum       mag5_on   u5_29   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_29    dump      mag5_off  u5_29   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_29    u5_29     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_30    sum       mag5_on   u5_30   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_30    dump      mag5_off  u5_30   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_30    u5_30     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma
XS5_31    sum       mag5_on   u5_31   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XD5_31    dump      mag5_off  u5_31   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XU5_31    u5_31     vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ 0.75 uA, 1.4% sigma

* ----------------------------------------------------------------------------
* Half unit for the rounding step
* ----------------------------------------------------------------------------
* Two units in series make a unit of twice the length, half the current.
XSH       sum       half_on   uh_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XDH       dump      half_off  uh_0    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ a few mV on, pA off
XUH_0     uh_0      vbn       uh_1    vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ upper half of 2L
XUH_1     uh_1      vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ lower half of 2L

* ----------------------------------------------------------------------------
* Dummies of the drawn array
* ----------------------------------------------------------------------------
* The drawing ends each of its six rows with a dummy unit at both ends and
* fills the seven free places of its grid, 19 in all, with gates on vbn as
* the units' and both strips on vss. They carry no current and add their
* gate capacitance to vbn.
XDE_0     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_1     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_2     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_3     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_4     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_5     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_6     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_7     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_8     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_9     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_10    vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDE_11    vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ row end
XDF_0     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_1     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_2     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_3     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_4     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_5     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place
XDF_6     vss       vbn       vss     vss  sky130_fd_pr__nfet_01v8     w=2.85 l=5.5  as=0.8265 ad=0.8265 ps=6.28  pd=6.28  $ free place

.ends bodpga_dac
