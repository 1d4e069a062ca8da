* karto.sp
* ------------------------------------------------------------------------------
* karto.sp    KARTO top level
* ------------------------------------------------------------------------------

* The leaf blocks (karto_core with its units, switches and CMFB, karto_bias and
* karto_mux) are read from their own files by the bench or the sign-off tool,
* which keeps one copy of each.
.include karto_ctrl.sp

* ------------------------------------------------------------------------------
* Analog part
* ------------------------------------------------------------------------------

* The CMFB output and the sink-gate line stay apart on ports so that the ac
* bench can break the CM loop between them. EN and SEL come from karto_ctrl.
.subckt karto_analog VDD VSS INP INN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 TRIM3
+ EN2 EN3 EN4 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 ATEST vcmfb_out vcmfb

xcore VDD VSS INP INN OUTP OUTN VCM EN2 EN3 EN4 vbt vbn vbp vbpc vbnc vcmfb_out vcmfb karto_core
xbias VDD VSS VCM TRIM0 TRIM1 TRIM2 TRIM3 vbt vbn vbp vbpc vbnc itest karto_bias
xmux  VDD VSS SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 vbn vbp vbpc vbnc vcmfb itest vbt ATEST
+ karto_mux

cw_vbt  vbt  VSS 40f   $ bias lines across the core
cw_vbn  vbn  VSS 40f
cw_vbp  vbp  VSS 40f
cw_vbpc vbpc VSS 40f
cw_vbnc vbnc VSS 40f
cw_test itest VSS 20f  $ bias to mux

.ends karto_analog

* ------------------------------------------------------------------------------
* Product top level
* ------------------------------------------------------------------------------

.subckt karto VDD VSS INP INN OUTP OUTN VCM MODE0 MODE1 TRIM0 TRIM1 TRIM2 TRIM3
+ RST_N SCLK SDI SLE ATEST

xana  VDD VSS INP INN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 TRIM3
+ en2 en3 en4 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ATEST vcmfb vcmfb karto_analog
xctrl VDD VSS RST_N SCLK SDI SLE MODE0 MODE1 en2 en3 en4 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ karto_ctrl

.ends karto
