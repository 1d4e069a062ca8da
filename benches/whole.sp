* whole.sp
* ------------------------------------------------------------------------------
* whole.sp    KARTO powered up, every mode, test mode
* ------------------------------------------------------------------------------
* Written by python3 -m karto.whole --deck; edit the generator, not this file.

.include ../circuits/karto.sp

* ------------------------------------------------------------------------------
* Supply, pins and tester
* ------------------------------------------------------------------------------

vdd   VDD 0 pwl(0 0 1e-06 {vdd})
vvcm  vcm_src 0 {vdd/2}
rvcm  vcm_src VCM 1000.0
vrstn rst_n_src 0 pwl(0 0 3e-06 0 3.001e-06 {vdd})
rrstn rst_n_src RST_N 1000.0
vsclk sclk_src 0 pwl(0 0 2.80245e-05 0 2.80255e-05 {vdd} 2.80495e-05 {vdd} 2.80505e-05 0 2.80745e-05 0 2.80755e-05 {vdd} 2.80995e-05 {vdd} 2.81005e-05 0 2.81245e-05 0 2.81255e-05 {vdd} 2.81495e-05 {vdd} 2.81505e-05 0 2.81745e-05 0 2.81755e-05 {vdd} 2.81995e-05 {vdd} 2.82005e-05 0 2.82245e-05 0 2.82255e-05 {vdd} 2.82495e-05 {vdd} 2.82505e-05 0 2.82745e-05 0 2.82755e-05 {vdd} 2.82995e-05 {vdd} 2.83005e-05 0 3.00245e-05 0 3.00255e-05 {vdd} 3.00495e-05 {vdd} 3.00505e-05 0 3.00745e-05 0 3.00755e-05 {vdd} 3.00995e-05 {vdd} 3.01005e-05 0 3.01245e-05 0 3.01255e-05 {vdd} 3.01495e-05 {vdd} 3.01505e-05 0 3.01745e-05 0 3.01755e-05 {vdd} 3.01995e-05 {vdd} 3.02005e-05 0 3.02245e-05 0 3.02255e-05 {vdd} 3.02495e-05 {vdd} 3.02505e-05 0 3.02745e-05 0 3.02755e-05 {vdd} 3.02995e-05 {vdd} 3.03005e-05 0 3.20245e-05 0 3.20255e-05 {vdd} 3.20495e-05 {vdd} 3.20505e-05 0 3.20745e-05 0 3.20755e-05 {vdd} 3.20995e-05 {vdd} 3.21005e-05 0 3.21245e-05 0 3.21255e-05 {vdd} 3.21495e-05 {vdd} 3.21505e-05 0 3.21745e-05 0 3.21755e-05 {vdd} 3.21995e-05 {vdd} 3.22005e-05 0 3.22245e-05 0 3.22255e-05 {vdd} 3.22495e-05 {vdd} 3.22505e-05 0 3.22745e-05 0 3.22755e-05 {vdd} 3.22995e-05 {vdd} 3.23005e-05 0 3.40245e-05 0 3.40255e-05 {vdd} 3.40495e-05 {vdd} 3.40505e-05 0 3.40745e-05 0 3.40755e-05 {vdd} 3.40995e-05 {vdd} 3.41005e-05 0 3.41245e-05 0 3.41255e-05 {vdd} 3.41495e-05 {vdd} 3.41505e-05 0 3.41745e-05 0 3.41755e-05 {vdd} 3.41995e-05 {vdd} 3.42005e-05 0 3.42245e-05 0 3.42255e-05 {vdd} 3.42495e-05 {vdd} 3.42505e-05 0 3.42745e-05 0 3.42755e-05 {vdd} 3.42995e-05 {vdd} 3.43005e-05 0 3.70245e-05 0 3.70255e-05 {vdd} 3.70495e-05 {vdd} 3.70505e-05 0 3.70745e-05 0 3.70755e-05 {vdd} 3.70995e-05 {vdd} 3.71005e-05 0 3.71245e-05 0 3.71255e-05 {vdd} 3.71495e-05 {vdd} 3.71505e-05 0 3.71745e-05 0 3.71755e-05 {vdd} 3.71995e-05 {vdd} 3.72005e-05 0 3.72245e-05 0 3.72255e-05 {vdd} 3.72495e-05 {vdd} 3.72505e-05 0 3.72745e-05 0 3.72755e-05 {vdd} 3.72995e-05 {vdd} 3.73005e-05 0 4.00245e-05 0 4.00255e-05 {vdd} 4.00495e-05 {vdd} 4.00505e-05 0 4.00745e-05 0 4.00755e-05 {vdd} 4.00995e-05 {vdd} 4.01005e-05 0 4.01245e-05 0 4.01255e-05 {vdd} 4.01495e-05 {vdd} 4.01505e-05 0 4.01745e-05 0 4.01755e-05 {vdd} 4.01995e-05 {vdd} 4.02005e-05 0 4.02245e-05 0 4.02255e-05 {vdd} 4.02495e-05 {vdd} 4.02505e-05 0 4.02745e-05 0 4.02755e-05 {vdd} 4.02995e-05 {vdd} 4.03005e-05 0 4.30245e-05 0 4.30255e-05 {vdd} 4.30495e-05 {vdd} 4.30505e-05 0 4.30745e-05 0 4.30755e-05 {vdd} 4.30995e-05 {vdd} 4.31005e-05 0 4.31245e-05 0 4.31255e-05 {vdd} 4.31495e-05 {vdd} 4.31505e-05 0 4.31745e-05 0 4.31755e-05 {vdd} 4.31995e-05 {vdd} 4.32005e-05 0 4.32245e-05 0 4.32255e-05 {vdd} 4.32495e-05 {vdd} 4.32505e-05 0 4.32745e-05 0 4.32755e-05 {vdd} 4.32995e-05 {vdd} 4.33005e-05 0 4.60245e-05 0 4.60255e-05 {vdd} 4.60495e-05 {vdd} 4.60505e-05 0 4.60745e-05 0 4.60755e-05 {vdd} 4.60995e-05 {vdd} 4.61005e-05 0 4.61245e-05 0 4.61255e-05 {vdd} 4.61495e-05 {vdd} 4.61505e-05 0 4.61745e-05 0 4.61755e-05 {vdd} 4.61995e-05 {vdd} 4.62005e-05 0 4.62245e-05 0 4.62255e-05 {vdd} 4.62495e-05 {vdd} 4.62505e-05 0 4.62745e-05 0 4.62755e-05 {vdd} 4.62995e-05 {vdd} 4.63005e-05 0 4.90245e-05 0 4.90255e-05 {vdd} 4.90495e-05 {vdd} 4.90505e-05 0 4.90745e-05 0 4.90755e-05 {vdd} 4.90995e-05 {vdd} 4.91005e-05 0 4.91245e-05 0 4.91255e-05 {vdd} 4.91495e-05 {vdd} 4.91505e-05 0 4.91745e-05 0 4.91755e-05 {vdd} 4.91995e-05 {vdd} 4.92005e-05 0 4.92245e-05 0 4.92255e-05 {vdd} 4.92495e-05 {vdd} 4.92505e-05 0 4.92745e-05 0 4.92755e-05 {vdd} 4.92995e-05 {vdd} 4.93005e-05 0 5.20245e-05 0 5.20255e-05 {vdd} 5.20495e-05 {vdd} 5.20505e-05 0 5.20745e-05 0 5.20755e-05 {vdd} 5.20995e-05 {vdd} 5.21005e-05 0 5.21245e-05 0 5.21255e-05 {vdd} 5.21495e-05 {vdd} 5.21505e-05 0 5.21745e-05 0 5.21755e-05 {vdd} 5.21995e-05 {vdd} 5.22005e-05 0 5.22245e-05 0 5.22255e-05 {vdd} 5.22495e-05 {vdd} 5.22505e-05 0 5.22745e-05 0 5.22755e-05 {vdd} 5.22995e-05 {vdd} 5.23005e-05 0)
rsclk sclk_src SCLK 1000.0
vsdi  sdi_src 0 pwl(0 0 2.79995e-05 0 2.80005e-05 {vdd} 2.80495e-05 {vdd} 2.80505e-05 0 2.80995e-05 0 2.81005e-05 {vdd} 2.81495e-05 {vdd} 2.81505e-05 0 2.99995e-05 0 3.00005e-05 {vdd} 3.00995e-05 {vdd} 3.01005e-05 0 3.19995e-05 0 3.20005e-05 {vdd} 3.21495e-05 {vdd} 3.21505e-05 0 3.39995e-05 0 3.40005e-05 {vdd} 3.40495e-05 {vdd} 3.40505e-05 0 3.42495e-05 0 3.42505e-05 {vdd} 3.42995e-05 {vdd} 3.43005e-05 0 3.69995e-05 0 3.70005e-05 {vdd} 3.70495e-05 {vdd} 3.70505e-05 0 3.71995e-05 0 3.72005e-05 {vdd} 3.72495e-05 {vdd} 3.72505e-05 0 3.99995e-05 0 4.00005e-05 {vdd} 4.00495e-05 {vdd} 4.00505e-05 0 4.01995e-05 0 4.02005e-05 {vdd} 4.02995e-05 {vdd} 4.03005e-05 0 4.29995e-05 0 4.30005e-05 {vdd} 4.30495e-05 {vdd} 4.30505e-05 0 4.31495e-05 0 4.31505e-05 {vdd} 4.31995e-05 {vdd} 4.32005e-05 0 4.59995e-05 0 4.60005e-05 {vdd} 4.60495e-05 {vdd} 4.60505e-05 0 4.61495e-05 0 4.61505e-05 {vdd} 4.61995e-05 {vdd} 4.62005e-05 0 4.62495e-05 0 4.62505e-05 {vdd} 4.62995e-05 {vdd} 4.63005e-05 0 4.89995e-05 0 4.90005e-05 {vdd} 4.90495e-05 {vdd} 4.90505e-05 0 4.91495e-05 0 4.91505e-05 {vdd} 4.92995e-05 {vdd} 4.93005e-05 0)
rsdi  sdi_src SDI 1000.0
vsle  sle_src 0 pwl(0 0 2.83245e-05 0 2.83255e-05 {vdd} 2.83495e-05 {vdd} 2.83505e-05 0 3.03245e-05 0 3.03255e-05 {vdd} 3.03495e-05 {vdd} 3.03505e-05 0 3.23245e-05 0 3.23255e-05 {vdd} 3.23495e-05 {vdd} 3.23505e-05 0 3.43245e-05 0 3.43255e-05 {vdd} 3.43495e-05 {vdd} 3.43505e-05 0 3.73245e-05 0 3.73255e-05 {vdd} 3.73495e-05 {vdd} 3.73505e-05 0 4.03245e-05 0 4.03255e-05 {vdd} 4.03495e-05 {vdd} 4.03505e-05 0 4.33245e-05 0 4.33255e-05 {vdd} 4.33495e-05 {vdd} 4.33505e-05 0 4.63245e-05 0 4.63255e-05 {vdd} 4.63495e-05 {vdd} 4.63505e-05 0 4.93245e-05 0 4.93255e-05 {vdd} 4.93495e-05 {vdd} 4.93505e-05 0 5.23245e-05 0 5.23255e-05 {vdd} 5.23495e-05 {vdd} 5.23505e-05 0)
rsle  sle_src SLE 1000.0
vmode0 mode0_src 0 pwl(0 0 1e-05 0 1.0001e-05 {vdd} 1.6e-05 {vdd} 1.6001e-05 0 2.2e-05 0 2.2001e-05 {vdd})
rmode0 mode0_src MODE0 1000.0
vmode1 mode1_src 0 pwl(0 0 1e-05 0 1.0001e-05 0 1.6e-05 0 1.6001e-05 {vdd} 2.2e-05 {vdd} 2.2001e-05 {vdd})
rmode1 mode1_src MODE1 1000.0

* code 8, the nominal trim
vtrim3 trim3_src 0 pwl(0 0 1e-06 {vdd})
rtrim3 trim3_src TRIM3 1000.0
rtrim2 TRIM2 0 1000.0
rtrim1 TRIM1 0 1000.0
rtrim0 TRIM0 0 1000.0

* high-impedance meter on ATEST
rmeter ATEST 0 100Meg
cmeter ATEST 0 2p

* ------------------------------------------------------------------------------
* Chip, loads and gain-of-2 loop
* ------------------------------------------------------------------------------

xchip VDD 0 INP INN OUTP OUTN VCM MODE0 MODE1 TRIM0 TRIM1 TRIM2 TRIM3
+ RST_N SCLK SDI SLE ATEST karto
cloadp OUTP 0 1e-12
cloadn OUTN 0 1e-12

xcinp srcp INP  cap_cmim w=16.28u l=16.28u
xcinn srcn INN  cap_cmim w=16.28u l=16.28u
xcfp  INP  OUTN cap_cmim w=11.50u l=11.50u
xcfn  INN  OUTP cap_cmim w=11.50u l=11.50u
* reset switches, long channels for the mid-rail inputs at ss_cold
xrsn1 INP rst  OUTN 0   sg13_lv_nmos w=4u l=1u
xrsp1 INP rstb OUTN VDD sg13_lv_pmos w=8u l=1u
xrsn2 INN rst  OUTP 0   sg13_lv_nmos w=4u l=1u
xrsp2 INN rstb OUTP VDD sg13_lv_pmos w=8u l=1u
vstepp srcp_dm vcm_src pwl(0 0 6.7e-06 0 6.701e-06 0.1 8.5e-06 0.1 8.501e-06 0 1.27e-05 0 1.2701e-05 0.1 1.45e-05 0.1 1.4501e-05 0 1.87e-05 0 1.8701e-05 0.1 2.05e-05 0.1 2.0501e-05 0 2.47e-05 0 2.4701e-05 0.1 2.65e-05 0.1 2.6501e-05 0)
vstepn srcn_dm vcm_src pwl(0 0 6.7e-06 -0 6.701e-06 -0.1 8.5e-06 -0.1 8.501e-06 -0 1.27e-05 -0 1.2701e-05 -0.1 1.45e-05 -0.1 1.4501e-05 -0 1.87e-05 -0 1.8701e-05 -0.1 2.05e-05 -0.1 2.0501e-05 -0 2.47e-05 -0 2.4701e-05 -0.1 2.65e-05 -0.1 2.6501e-05 -0)
rsrcp srcp_dm srcp 50
rsrcn srcn_dm srcn 50
vrst rst_src 0 pwl(0 {vdd} 6.5e-06 {vdd} 6.501e-06 0 8e-06 0 8.001e-06 {vdd} 1.25e-05 {vdd} 1.2501e-05 0 1.4e-05 0 1.4001e-05 {vdd} 1.85e-05 {vdd} 1.8501e-05 0 2e-05 0 2.0001e-05 {vdd} 2.45e-05 {vdd} 2.4501e-05 0 2.6e-05 0 2.6001e-05 {vdd})
vrstb rstb_src 0 pwl(0 0 6.5e-06 0 6.501e-06 {vdd} 8e-06 {vdd} 8.001e-06 0 1.25e-05 0 1.2501e-05 {vdd} 1.4e-05 {vdd} 1.4001e-05 0 1.85e-05 0 1.8501e-05 {vdd} 2e-05 {vdd} 2.0001e-05 0 2.45e-05 0 2.4501e-05 {vdd} 2.6e-05 {vdd} 2.6001e-05 0)
rrst rst_src rst 1000.0
rrstb rstb_src rstb 1000.0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save v(OUTP) v(OUTN) v(VCM) v(srcp_dm) v(srcn_dm) v(ATEST) v(xchip.xana.xcore.xu2.tail) v(xchip.xana.xcore.xu3.tail) v(xchip.xana.xcore.xu4.tail) v(xchip.xana.xcore.xu1.tail) v(xchip.xana.vbn) v(xchip.xana.vbp) v(xchip.xana.vbpc) v(xchip.xana.vbnc) v(xchip.xana.vbt) v(xchip.vcmfb)
tran 2n 5.32e-05 uic
wrdata whole.txt v(OUTP) v(OUTN) v(VCM) v(srcp_dm) v(srcn_dm) v(ATEST) v(xchip.xana.xcore.xu2.tail) v(xchip.xana.xcore.xu3.tail) v(xchip.xana.xcore.xu4.tail) v(xchip.xana.xcore.xu1.tail) v(xchip.xana.vbn) v(xchip.xana.vbp) v(xchip.xana.vbpc) v(xchip.xana.vbnc) v(xchip.xana.vbt) v(xchip.vcmfb)
echo whole_run_done = 1
.endc
