* pdsw_ron.sp
* ------------------------------------------------------------------------------
* pdsw_ron.sp    pdsw on-resistance over each line's range
* ------------------------------------------------------------------------------

.include $ROOT/circuits/karto_pdsw.sp

* ------------------------------------------------------------------------------
* Supply, enable and lines
* ------------------------------------------------------------------------------

vdd    VDD    0 {vdd}
ven    en_src 0 {vdd}
ren    en_src EN 1k

* Each local line is held 5 mV above its global line, so the current in
* the offset source gives the gate's conductance at the swept voltage.
vvbt   vbt    0 0.45
vvbn   vbn    0 0.5
vvbp   vbp    0 0.7
vvbpc  vbpc   0 0.35
vvbnc  vbnc   0 0.7
vvcmfb vcmfb  0 0.5
vdbt   vbt_l   vbt   5m
vdbn   vbn_l   vbn   5m
vdbp   vbp_l   vbp   5m
vdbpc  vbpc_l  vbpc  5m
vdbnc  vbnc_l  vbnc  5m
vdcmfb vcmfb_l vcmfb 5m

xsw VDD 0 EN vbt vbn vbp vbpc vbnc vcmfb vbt_l vbn_l vbp_l vbpc_l vbnc_l vcmfb_l karto_pdsw

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

* Each figure is the highest resistance over the line's range at the corner.
.control
set num_threads=1

dc vvbt 0.35 0.55 0.005
let r_vbt = 5m/abs(i(vdbt))
meas dc ron_vbt max r_vbt

dc vvbn 0.45 0.6 0.005
let r_vbn = 5m/abs(i(vdbn))
meas dc ron_vbn max r_vbn

dc vvbp 0.55 0.8 0.005
let r_vbp = 5m/abs(i(vdbp))
meas dc ron_vbp max r_vbp

dc vvbpc 0.25 0.45 0.005
let r_vbpc = 5m/abs(i(vdbpc))
meas dc ron_vbpc max r_vbpc

dc vvbnc 0.6 0.75 0.005
let r_vbnc = 5m/abs(i(vdbnc))
meas dc ron_vbnc max r_vbnc

dc vvcmfb 0.45 0.6 0.005
let r_vcmfb = 5m/abs(i(vdcmfb))
meas dc ron_vcmfb max r_vcmfb
.endc

.end
