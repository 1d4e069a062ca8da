* karto_cmfb.sp
* ------------------------------------------------------------------------------
* karto_cmfb.sp    differential-difference common-mode feedback amplifier
* ------------------------------------------------------------------------------

.subckt karto_cmfb VDD VSS OUTP OUTN VCM vbn vbnc vcmfb_out

* sensing pairs, degenerated between split tails
xm1  sense  OUTP sa   VSS sg13_lv_nmos w=4u   l=2u  ng=1   $ weak inversion, low VGS leaves the tails VDS at ss_cold
xm2  ref    VCM  sb   VSS sg13_lv_nmos w=4u   l=2u  ng=1
xm3  sense  OUTN sc   VSS sg13_lv_nmos w=4u   l=2u  ng=1
xm4  ref    VCM  sd   VSS sg13_lv_nmos w=4u   l=2u  ng=1
xr1  sa     sb   VSS  rppd w=0.5u l=24u b=3                 $ about 50 kOhm, linear over the output swing
xr2  sc     sd   VSS  rppd w=0.5u l=24u b=3
xm5  sa     vbn  VSS  VSS sg13_lv_nmos w=4u   l=2u  ng=1   $ Iref, unit finger, so the centre tracks the units
xm6  sb     vbn  VSS  VSS sg13_lv_nmos w=4u   l=2u  ng=1
xm7  sc     vbn  VSS  VSS sg13_lv_nmos w=4u   l=2u  ng=1
xm8  sd     vbn  VSS  VSS sg13_lv_nmos w=4u   l=2u  ng=1

* loads
xm9  sense  sense VDD VDD sg13_lv_pmos w=10u  l=1u  ng=5   $ 2 Iref diode
xm10 ref    ref   VDD VDD sg13_lv_pmos w=10u  l=1u  ng=5   $ balances the sensing pairs
xm11 vcmfb_out sense VDD VDD sg13_lv_pmos w=7.8u l=1u  ng=4   $ mirror gain 0.78, centres the loop over the corners

* output diode
xm13 vcmfb_out vbnc nd  VSS sg13_lv_nmos w=8u   l=2u  ng=2   $ cascode, so xm12 sees the VDS of the unit sinks
xm12 nd     vcmfb_out VSS VSS sg13_lv_nmos w=8u   l=2u  ng=2   $ two sink fingers, the units copy half

.ends karto_cmfb
