* karto_cmfb.sp
* ------------------------------------------------------------------------------
* karto_cmfb.sp    differential-difference common-mode feedback amplifier
* ------------------------------------------------------------------------------

.subckt karto_cmfb VDD VSS OUTP OUTN VCM vbn vbnc vcmfb_out

* sensing pairs, degenerated between split tails
xm1  sense OUTP  sa   VSS sg13_lv_nmos w=4u   l=1u   ng=2   $ weak inversion, low VGS leaves the tails VDS at ss_cold
xm2  ref   VCM   sb   VSS sg13_lv_nmos w=4u   l=1u   ng=2
xm3  sense OUTN  sc   VSS sg13_lv_nmos w=4u   l=1u   ng=2
xm4  ref   VCM   sd   VSS sg13_lv_nmos w=4u   l=1u   ng=2
xr1  sa    sb    VSS  rppd w=0.5u l=58u b=3                $ about 120 kOhm, pair stays on at 0.2 V per output
xr2  sc    sd    VSS  rppd w=0.5u l=58u b=3
xm5  sa    vbn   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2   $ two vcmfb-sink fingers, about 1.5 uA
xm6  sb    vbn   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2
xm7  sc    vbn   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2
xm8  sd    vbn   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2

* loads
xm9  sense sense VDD  VDD sg13_lv_pmos w=8u   l=2u   ng=4   $ two tails
xm10 ref   ref   VDD  VDD sg13_lv_pmos w=8u   l=2u   ng=4   $ balances the sensing pairs
xm11 nx    sense VDD  VDD sg13_lv_pmos w=4u   l=2u   ng=2   $ half, one tail at rest

* output diode
* The diode drain is held where the tails' drains are, under a copy of a
* sensing device, and its gate is driven through a follower. A plain diode
* would put its drain near vbn, up to 0.2 V away from the tails, and the
* rest point would move by several millivolts over the corners.
xm13 nx    VCM   nd   VSS sg13_lv_nmos w=4u   l=1u   ng=2   $ sensing device copy at its density
xm12 nd    vcmfb_out VSS VSS sg13_lv_nmos w=2u l=4u  ng=2   $ two vcmfb-sink fingers, rests on vbn
xm14 VDD   nx    vcmfb_out VSS sg13_lv_nmos w=2u l=1u ng=1  $ follower, VGS lifts nx clear of the cascode at ff_hot
xm15 vcmfb_out vbn VSS VSS sg13_lv_nmos w=6u  l=4u   ng=6   $ follower bias, vcmfb pole near 40 MHz
xcc  nx    VSS   cap_cmim w=10u l=10u                       $ 0.15 pF, local loop near 20 MHz

.ends karto_cmfb
