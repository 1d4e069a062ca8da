* startup.sp
* ------------------------------------------------------------------------------
* startup.sp    bias start-up from ramps and from the parked state
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Reference: conducting operating point at the corner
* ------------------------------------------------------------------------------

* The nodesets steer the solver to the conducting state, so the reference
* does not depend on the start-up circuit that the runs below test.
vdd0  vdd0 0 {vdd}
xb0   vdd0 0 vcm0 0 0 0 vdd0 vbt0 vbn0 vbp0 vbpc0 vbnc0 itest0
+ karto_bias
e0    meter0 0 vdd0 0 0.5
rvcm0 meter0 vcm0 1k
vi0   itest0 meter0 0
.nodeset v(xb0.ng)=0.3 v(xb0.pg)={vdd-0.6}

* ------------------------------------------------------------------------------
* Runs: 1 us ramp, 100 us ramp, parked
* ------------------------------------------------------------------------------

vdd1  vdd1 0 pwl(0 0 1u {vdd})
xb1   vdd1 0 vcm1 0 0 0 vdd1 vbt1 vbn1 vbp1 vbpc1 vbnc1 itest1
+ karto_bias
e1    meter1 0 vdd1 0 0.5
rvcm1 meter1 vcm1 1k
vi1   itest1 meter1 0

vdd2  vdd2 0 pwl(0 0 100u {vdd})
xb2   vdd2 0 vcm2 0 0 0 vdd2 vbt2 vbn2 vbp2 vbpc2 vbnc2 itest2
+ karto_bias
e2    meter2 0 vdd2 0 0.5
rvcm2 meter2 vcm2 1k
vi2   itest2 meter2 0

* Parked: supply up, PMOS gate lines at VDD and NMOS gate lines at VSS,
* the start-up sense node included.
vdd3  vdd3 0 {vdd}
xb3   vdd3 0 vcm3 0 0 0 vdd3 vbt3 vbn3 vbp3 vbpc3 vbnc3 itest3
+ karto_bias
e3    meter3 0 vdd3 0 0.5
rvcm3 meter3 vcm3 1k
vi3   itest3 meter3 0
.ic v(xb3.pg)={vdd} v(vbp3)={vdd} v(vbpc3)={vdd} v(xb3.ng)=0 v(vbt3)=0 v(vbn3)=0
+ v(vbnc3)=0 v(xb3.sx)=0

.control
op
let iref = i(vi0)
wrdata startup_op.txt iref
tran 20n 160u uic
wrdata startup.txt i(vi1) i(vi2) i(vi3)
echo startup_run_done = 1
.endc
