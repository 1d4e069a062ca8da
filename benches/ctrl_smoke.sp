* ctrl_smoke.sp
* ------------------------------------------------------------------------------
* ctrl_smoke.sp    test register decode through switches and mux
* ------------------------------------------------------------------------------

.include $ROOT/circuits/karto_ctrl.sp
.include $ROOT/circuits/karto_pdsw.sp
.include $ROOT/circuits/karto_mux.sp

* ------------------------------------------------------------------------------
* Supply and bias lines
* ------------------------------------------------------------------------------

vdd    VDD 0 {vdd}

* Distinct levels, so every mux channel reads back as its own line.
vbt    vbt_src   0 0.46
vbn    vbn_src   0 0.50
vbp    vbp_src   0 0.72
vbpc   vbpc_src  0 0.35
vbnc   vbnc_src  0 0.65
vcmfb  vcmfb_src 0 0.55
rbt    vbt_src   vbt   10k
rbn    vbn_src   vbn   10k
rbp    vbp_src   vbp   10k
rbpc   vbpc_src  vbpc  10k
rbnc   vbnc_src  vbnc  10k
rcmfb  vcmfb_src vcmfb 10k

* Test copy of the reference current, about 10 uA into 0.6 V at tt. The node
* rises to VDD when no channel takes the current, as the bias block's does.
vit    it_src 0 {vdd}
xrit   it_src itest 0 rppd w=0.5u l=29u b=3

* ------------------------------------------------------------------------------
* Tester pins
* ------------------------------------------------------------------------------

vrstn  rst_n_src 0 pwl(0 0 1u 0 1.002u {vdd})
rrstn  rst_n_src rst_n 1k

* SCLK runs freely and rises at 1.3 us + k * 200 ns. Word s is shifted in on
* the six rising edges from 1.3 us + s * 3 us and loaded by SLE at
* 2.4 us + s * 3 us. Each word is read 1.7 us after its load, which lets the
* vcmfb channel settle through its 100 kOhm resistor into the meter.
vsclk  sclk_src 0 pulse(0 {vdd} 1.299u 2n 2n 98n 200n)
rsclk  sclk_src sclk 1k
vsle   sle_src 0 pulse(0 {vdd} 2.399u 2n 2n 48n 3u)
rsle   sle_src sle 1k

* words 101001 110010 111011 100100 101101 100110 100000 000000
vsdi   sdi_src 0 pwl(0 0
+ 1.2u 0 1.202u {vdd} 1.4u {vdd} 1.402u 0 1.6u 0 1.602u {vdd}
+ 1.8u {vdd} 1.802u 0 2.2u 0 2.202u {vdd} 2.4u {vdd} 2.402u 0
+ 4.2u 0 4.202u {vdd} 4.6u {vdd} 4.602u 0 5.0u 0 5.002u {vdd}
+ 5.2u {vdd} 5.202u 0
+ 7.2u 0 7.202u {vdd} 7.8u {vdd} 7.802u 0 8.0u 0 8.002u {vdd}
+ 8.4u {vdd} 8.402u 0
+ 10.2u 0 10.202u {vdd} 10.4u {vdd} 10.402u 0 10.8u 0 10.802u {vdd}
+ 11.0u {vdd} 11.002u 0
+ 13.2u 0 13.202u {vdd} 13.4u {vdd} 13.402u 0 13.6u 0 13.602u {vdd}
+ 14.0u {vdd} 14.002u 0 14.2u 0 14.202u {vdd} 14.4u {vdd} 14.402u 0
+ 16.2u 0 16.202u {vdd} 16.4u {vdd} 16.402u 0 16.8u 0 16.802u {vdd}
+ 17.2u {vdd} 17.202u 0
+ 19.2u 0 19.202u {vdd} 19.4u {vdd} 19.402u 0)
rsdi   sdi_src sdi 1k

vmode0 mode0_src 0 pwl(0 {vdd} 25.2u {vdd} 25.202u 0)
rmode0 mode0_src mode0 1k
vmode1 mode1_src 0 pwl(0 0 25.2u 0 25.202u {vdd})
rmode1 mode1_src mode1 1k

* Meter on ATEST for the voltage channels. From 16.2 us a relay ties ATEST
* to the tester's 0.6 V force for the current reads.
rmeter ATEST 0 100Meg
cmeter ATEST 0 2p
vforce force 0 0.6
vrly   rly_src  0 pwl(0 0 16.2u 0 16.202u {vdd})
vrlyb  rlyb_src 0 pwl(0 {vdd} 16.2u {vdd} 16.202u 0)
rrly   rly_src  rly  1k
rrlyb  rlyb_src rlyb 1k
xrlyn  ATEST rly  force 0   sg13_lv_nmos w=20u l=0.5u ng=4
xrlyp  ATEST rlyb force VDD sg13_lv_pmos w=40u l=0.5u ng=8

* ------------------------------------------------------------------------------
* Register, three power-down switches and mux
* ------------------------------------------------------------------------------

xctrl VDD 0 rst_n sclk sdi sle mode0 mode1 en2 en3 en4
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 karto_ctrl

xsw2 VDD 0 en2 vbt vbn vbp vbpc vbnc vcmfb vbt2 vbn2 vbp2 vbpc2 vbnc2 vcmfb2
+ karto_pdsw
xsw3 VDD 0 en3 vbt vbn vbp vbpc vbnc vcmfb vbt3 vbn3 vbp3 vbpc3 vbnc3 vcmfb3
+ karto_pdsw
xsw4 VDD 0 en4 vbt vbn vbp vbpc vbnc vcmfb vbt4 vbn4 vbp4 vbpc4 vbnc4 vcmfb4
+ karto_pdsw

xmux VDD 0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbn vbp vbpc vbnc vcmfb itest vbt ATEST
+ karto_mux

* local gate loads of each unit
cl_vbt2   vbt2   0 0.2p
cl_vbn2   vbn2   0 0.2p
cl_vbp2   vbp2   0 0.2p
cl_vbpc2  vbpc2  0 0.2p
cl_vbnc2  vbnc2  0 0.2p
cl_cmfb2  vcmfb2 0 60f
cl_vbt3   vbt3   0 0.2p
cl_vbn3   vbn3   0 0.2p
cl_vbp3   vbp3   0 0.2p
cl_vbpc3  vbpc3  0 0.2p
cl_vbnc3  vbnc3  0 0.2p
cl_cmfb3  vcmfb3 0 60f
cl_vbt4   vbt4   0 0.2p
cl_vbn4   vbn4   0 0.2p
cl_vbp4   vbp4   0 0.2p
cl_vbpc4  vbpc4  0 0.2p
cl_vbnc4  vbnc4  0 0.2p
cl_cmfb4  vcmfb4 0 60f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The register runs in Icarus through d_cosim, which serves one analysis per
* ngspice process, so this deck runs a single transient and no operating
* point before it.
.control
set num_threads=1
save v(vbn2) v(vbn3) v(vbn4) v(ATEST) v(itest) vforce#branch
tran 2n 26.2u

* reset held, MODE0 high
meas tran rst_u2    find v(vbn2)  at=0.9u
meas tran rst_u3    find v(vbn3)  at=0.9u
meas tran rst_u4    find v(vbn4)  at=0.9u
meas tran rst_atest find v(ATEST) at=0.9u

* unit 2 forced, channel 1 (vbn)
meas tran w1_u2    find v(vbn2)  at=4.1u
meas tran w1_u3    find v(vbn3)  at=4.1u
meas tran w1_u4    find v(vbn4)  at=4.1u
meas tran w1_atest find v(ATEST) at=4.1u

* unit 3 forced, channel 2 (vbp)
meas tran w2_u2    find v(vbn2)  at=7.1u
meas tran w2_u3    find v(vbn3)  at=7.1u
meas tran w2_u4    find v(vbn4)  at=7.1u
meas tran w2_atest find v(ATEST) at=7.1u

* unit 4 forced, channel 3 (vbpc)
meas tran w3_u2    find v(vbn2)  at=10.1u
meas tran w3_u3    find v(vbn3)  at=10.1u
meas tran w3_u4    find v(vbn4)  at=10.1u
meas tran w3_atest find v(ATEST) at=10.1u

* unit 1 alone, channel 4 (vbnc)
meas tran w4_u2    find v(vbn2)  at=13.1u
meas tran w4_u3    find v(vbn3)  at=13.1u
meas tran w4_u4    find v(vbn4)  at=13.1u
meas tran w4_atest find v(ATEST) at=13.1u

* unit 2 forced, channel 5 (vcmfb)
meas tran w5_u2    find v(vbn2)  at=16.1u
meas tran w5_u3    find v(vbn3)  at=16.1u
meas tran w5_u4    find v(vbn4)  at=16.1u
meas tran w5_atest find v(ATEST) at=16.1u

* unit 1 alone, channel 6 (ITEST) into the 0.6 V force
meas tran w6_u2    find v(vbn2)  at=19.1u
meas tran w6_u3    find v(vbn3)  at=19.1u
meas tran w6_u4    find v(vbn4)  at=19.1u
meas tran w6_iamp  find i(vforce) at=19.1u
meas tran w6_vit   find v(itest) at=19.1u
meas tran w6_vat   find v(ATEST) at=19.1u

* test mode, no channel
meas tran w7_u2    find v(vbn2)  at=22.1u
meas tran w7_u3    find v(vbn3)  at=22.1u
meas tran w7_u4    find v(vbn4)  at=22.1u
meas tran w7_iamp  find i(vforce) at=22.1u

* normal mode, MODE0 high, then MODE1 high
meas tran n1_u2    find v(vbn2)  at=25.1u
meas tran n1_u3    find v(vbn3)  at=25.1u
meas tran n1_u4    find v(vbn4)  at=25.1u
meas tran n1_iamp  find i(vforce) at=25.1u
meas tran n2_u2    find v(vbn2)  at=26.1u
meas tran n2_u3    find v(vbn3)  at=26.1u
meas tran n2_u4    find v(vbn4)  at=26.1u

* figures
* compose reads a minus sign between values as a subtraction, so only
* magnitudes are composed. The forced current includes the meter's 6 nA.
let w7_ileak = abs(w7_iamp)
let n1_ileak = abs(n1_iamp)
compose leak values $&w7_ileak $&n1_ileak
let itest_ua      = w6_iamp*1e6
let itest_drop_mv = (w6_vit - w6_vat)*1e3
let ioff_na       = vecmax(leak)*1e9
print itest_ua itest_drop_mv ioff_na

* An enabled unit's local vbn must be within 20 mV of the 0.50 V line and a
* parked one below 20 mV. Each voltage channel must read its line within 5 mV.
* With no channel the meter reads only leakage, so that case is judged by the
* forced current instead.
compose on_u values $&rst_u2 $&w1_u2 $&w2_u3 $&w3_u4 $&w5_u2 $&n1_u2 $&n2_u3 $&n2_u4
compose off_u values $&rst_u3 $&rst_u4 $&w1_u3 $&w1_u4 $&w2_u2 $&w2_u4
+ $&w3_u2 $&w3_u3 $&w4_u2 $&w4_u3 $&w4_u4 $&w5_u3 $&w5_u4 $&w6_u2 $&w6_u3
+ $&w6_u4 $&w7_u2 $&w7_u3 $&w7_u4 $&n1_u3 $&n1_u4 $&n2_u2
compose read values $&w1_atest $&w2_atest $&w3_atest $&w4_atest $&w5_atest
compose line values 0.50 0.72 0.35 0.65 0.55
let on_worst_mv  = vecmax(abs(on_u - 0.5))*1e3
let off_worst_mv = vecmax(off_u)*1e3
let read_worst_mv = vecmax(abs(read - line))*1e3
print on_worst_mv off_worst_mv read_worst_mv

let decode_errors = (on_worst_mv gt 20) + (off_worst_mv gt 20) + (read_worst_mv gt 5)
let decode_errors = decode_errors + (itest_ua lt 5) + (ioff_na gt 50)
print decode_errors
.endc

.end
