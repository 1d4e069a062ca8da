* karto_cmfb.sp
* ------------------------------------------------------------------------------
* karto_cmfb.sp    differential-difference common-mode feedback amplifier
* ------------------------------------------------------------------------------

.subckt karto_cmfb VDD VSS OUTP OUTN VCM vbn vcmfb_out

* sensing pairs, degenerated between split tails
xm1  sense  OUTP sa   VSS sg13_lv_nmos w=4u   l=2u  ng=1   $ weak inversion, low VGS for the tails at ss_cold
xm2  ref    VCM  sb   VSS sg13_lv_nmos w=4u   l=2u  ng=1
xm3  sense  OUTN sc   VSS sg13_lv_nmos w=4u   l=2u  ng=1
xm4  ref    VCM  sd   VSS sg13_lv_nmos w=4u   l=2u  ng=1
xr1  sa     sb   VSS  rppd w=0.5u l=24u b=3                 $ about 50 kOhm, halves gm and widens the input range
xr2  sc     sd   VSS  rppd w=0.5u l=24u b=3
xm5  sa     vbn  VSS  VSS sg13_lv_nmos w=4u   l=2u  ng=1   $ Iref, unit finger, so the centre tracks the units
xm6  sb     vbn  VSS  VSS sg13_lv_nmos w=4u   l=2u  ng=1
xm7  sc     vbn  VSS  VSS sg13_lv_nmos w=4u   l=2u  ng=1
xm8  sd     vbn  VSS  VSS sg13_lv_nmos w=4u   l=2u  ng=1

* loads
xm9  sense  sense VDD VDD sg13_lv_pmos w=6u   l=1u  ng=3   $ 2 Iref diode
xm10 ref    ref   VDD VDD sg13_lv_pmos w=6u   l=1u  ng=3   $ balances the sensing pairs
xm11 vcmfb_out sense VDD VDD sg13_lv_pmos w=6u   l=1u  ng=3   $ mirror gain 1

* output diode
xm12 vcmfb_out vcmfb_out VSS VSS sg13_lv_nmos w=2.6u l=2u ng=1 $ sinks copy 0.46 of it, centred at tt

.ends karto_cmfb
