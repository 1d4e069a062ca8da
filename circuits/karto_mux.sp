* karto_mux.sp
* ------------------------------------------------------------------------------
* karto_mux.sp    one-hot analog test mux to ATEST
* ------------------------------------------------------------------------------

.subckt karto_mux VDD VSS SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 vbn vbp vbpc vbnc vcmfb
+ ITEST vbt ATEST

* ------------------------------------------------------------------------------
* Select inverters
* ------------------------------------------------------------------------------

xb1n selb1 SEL1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ logic drive only
xb1p selb1 SEL1  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xt1n selt1 selb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xt1p selt1 selb1 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

xb2n selb2 SEL2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xb2p selb2 SEL2  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xt2n selt2 selb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2p selt2 selb2 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

xb3n selb3 SEL3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xb3p selb3 SEL3  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xt3n selt3 selb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xt3p selt3 selb3 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

xb4n selb4 SEL4  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xb4p selb4 SEL4  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xt4n selt4 selb4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xt4p selt4 selb4 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

xb5n selb5 SEL5  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xb5p selb5 SEL5  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xt5n selt5 selb5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xt5p selt5 selb5 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

xb6n selb6 SEL6  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xb6p selb6 SEL6  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xt6n selt6 selb6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xt6p selt6 selb6 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

xb7n selb7 SEL7  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xb7p selb7 SEL7  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xt7n selt7 selb7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xt7p selt7 selb7 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Voltage channels
* ------------------------------------------------------------------------------

* Each line reaches its gate through about 200 kOhm of rppd, so the tester's
* pin capacitance charges through it and never pulls a bias line or the CM
* loop (2 pF settles in about 2 us). The lines sit between 0.25 V and 0.8 V,
* so the gates use L = 0.5 um as in karto_pdsw, whose thresholds at ss_cold
* are far below those of short channels.
xr1  vbn   vbn_r   VSS rppd w=0.5u l=24u b=15
xr2  vbp   vbp_r   VSS rppd w=0.5u l=24u b=15
xr3  vbpc  vbpc_r  VSS rppd w=0.5u l=24u b=15
xr4  vbnc  vbnc_r  VSS rppd w=0.5u l=24u b=15
xr5  vcmfb vcmfb_r VSS rppd w=0.5u l=24u b=15
xr7  vbt   vbt_r   VSS rppd w=0.5u l=24u b=15

xg1n vbn_r   selt1 ATEST VSS sg13_lv_nmos w=1u l=0.5u ng=1   $ 17 kOhm worst, meter load only
xg1p vbn_r   selb1 ATEST VDD sg13_lv_pmos w=2u l=0.5u ng=1
xg2n vbp_r   selt2 ATEST VSS sg13_lv_nmos w=1u l=0.5u ng=1
xg2p vbp_r   selb2 ATEST VDD sg13_lv_pmos w=2u l=0.5u ng=1
xg3n vbpc_r  selt3 ATEST VSS sg13_lv_nmos w=1u l=0.5u ng=1
xg3p vbpc_r  selb3 ATEST VDD sg13_lv_pmos w=2u l=0.5u ng=1
xg4n vbnc_r  selt4 ATEST VSS sg13_lv_nmos w=1u l=0.5u ng=1
xg4p vbnc_r  selb4 ATEST VDD sg13_lv_pmos w=2u l=0.5u ng=1
xg5n vcmfb_r selt5 ATEST VSS sg13_lv_nmos w=1u l=0.5u ng=1
xg5p vcmfb_r selb5 ATEST VDD sg13_lv_pmos w=2u l=0.5u ng=1
xg7n vbt_r   selt7 ATEST VSS sg13_lv_nmos w=1u l=0.5u ng=1
xg7p vbt_r   selb7 ATEST VDD sg13_lv_pmos w=2u l=0.5u ng=1

* ------------------------------------------------------------------------------
* Current channel
* ------------------------------------------------------------------------------

xg6n ITEST selt6 ATEST VSS sg13_lv_nmos w=16u l=0.5u ng=4   $ 0.9 kOhm at 0.6 V and ss_cold
xg6p ITEST selb6 ATEST VDD sg13_lv_pmos w=32u l=0.5u ng=8

.ends karto_mux
