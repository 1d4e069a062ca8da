* offset.sp
* ------------------------------------------------------------------------------
* offset.sp    untrimmed offset and output CM in mode 00, one mismatch sample
* ------------------------------------------------------------------------------

* Marks the deck as a mismatch bench; the sign-off tool loads the models itself.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch

* supply and pins
vdd    VDD 0 {vdd}
vvcm   vcm_src 0 {vdd/2}
rvcm   vcm_src VCM 1k
vtrim3 trim3_src 0 {vdd}
rtrim3 trim3_src TRIM3 1k
rtrim2 TRIM2 0 1k
rtrim1 TRIM1 0 1k
rtrim0 TRIM0 0 1k
ren2   EN2 0 1k
ren3   EN3 0 1k
ren4   EN4 0 1k

* core and bias in unity-gain feedback
xbias VDD 0 VCM TRIM0 TRIM1 TRIM2 TRIM3 vbt vbn vbp vbpc vbnc itest karto_bias
xcore VDD 0 OUTN OUTP OUTP OUTN VCM EN2 EN3 EN4 vbt vbn vbp vbpc vbnc vcmfb vcmfb karto_core
cloadp OUTP 0 1p
cloadn OUTN 0 1p

.control
op
let vos = 1000 * (v(OUTP) - v(OUTN))
let cm_err = 1000 * ((v(OUTP) + v(OUTN)) / 2 - v(VCM))
echo vos_mv = $&vos
echo cm_err_mv = $&cm_err
.endc
