* karto_cmfb.sp
* ------------------------------------------------------------------------------
* karto_cmfb.sp    differential-difference common-mode feedback amplifier
* ------------------------------------------------------------------------------

.subckt karto_cmfb VDD VSS OUTP OUTN VCM vbn vbnc vcmfb_out

* ------------------------------------------------------------------------------
* Fast path
* ------------------------------------------------------------------------------

* sensing pairs, degenerated between split tails
xp1  ps    OUTP  pa   VSS sg13_lv_nmos w=8u   l=1u   ng=2
xp2  pr    VCM   pb   VSS sg13_lv_nmos w=8u   l=1u   ng=2
xp3  ps    OUTN  pc   VSS sg13_lv_nmos w=8u   l=1u   ng=2
xp4  pr    VCM   pd   VSS sg13_lv_nmos w=8u   l=1u   ng=2
xrp1 pa    pb    VSS  rhigh w=0.5u l=53u b=1
xrp2 pc    pd    VSS  rhigh w=0.5u l=53u b=1
xtp1 pa    vbn   VSS  VSS sg13_lv_nmos w=3u   l=4u   ng=3
xtp2 pb    vbn   VSS  VSS sg13_lv_nmos w=3u   l=4u   ng=3
xtp3 pc    vbn   VSS  VSS sg13_lv_nmos w=3u   l=4u   ng=3
xtp4 pd    vbn   VSS  VSS sg13_lv_nmos w=3u   l=4u   ng=3

* loads, and their difference into vcmfb_out
xlp1 ps    ps    VDD  VDD sg13_lv_pmos w=6u   l=2u   ng=3
xlp2 pr    pr    VDD  VDD sg13_lv_pmos w=6u   l=2u   ng=3
xlp3 vcmfb_out ps VDD VDD sg13_lv_pmos w=6u   l=2u   ng=3
xlp4 gr    pr    VDD  VDD sg13_lv_pmos w=6u   l=2u   ng=3
xdr  gr    gr    VSS  VSS sg13_lv_nmos w=3u   l=2u   ng=1
xmr  vcmfb_out gr VSS VSS sg13_lv_nmos w=3u   l=2u   ng=1

* ------------------------------------------------------------------------------
* Integrating path
* ------------------------------------------------------------------------------

* sensing pairs under cascodes, so the integrating node swings freely
xq1  qsi   OUTP  qa   VSS sg13_lv_nmos w=16u  l=2u   ng=4
xq2  qyi   VCM   qb   VSS sg13_lv_nmos w=16u  l=2u   ng=4
xq3  qsi   OUTN  qc   VSS sg13_lv_nmos w=16u  l=2u   ng=4
xq4  qyi   VCM   qd   VSS sg13_lv_nmos w=16u  l=2u   ng=4
xrq1 qa    qb    VSS  rhigh w=0.5u l=30u b=1
xrq2 qc    qd    VSS  rhigh w=0.5u l=30u b=1
xtq1 qa    vbn   VSS  VSS sg13_lv_nmos w=4u   l=12u  ng=4
xtq2 qb    vbn   VSS  VSS sg13_lv_nmos w=4u   l=12u  ng=4
xtq3 qc    vbn   VSS  VSS sg13_lv_nmos w=4u   l=12u  ng=4
xtq4 qd    vbn   VSS  VSS sg13_lv_nmos w=4u   l=12u  ng=4
xcs  qs    vcas  qsi  VSS sg13_lv_nmos w=16u  l=2u   ng=4
xcr  qy    vcas  qyi  VSS sg13_lv_nmos w=16u  l=2u   ng=4
xvf  VSS   VCM   vcas VDD sg13_lv_pmos w=16u  l=1u   ng=4
xrv  VDD   vcas  VSS  rhigh w=0.5u l=100u b=3

* mirror load, its diode level-shifted by a follower
xlq1 qs    gl    VDD  VDD sg13_lv_pmos w=8u   l=8u   ng=2
xlq2 qy    gl    VDD  VDD sg13_lv_pmos w=8u   l=8u   ng=2
xfl  VDD   qs    gl   VSS sg13_lv_nmos w=16u  l=1u   ng=4
xsl  gl    vbn   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2
xcq  qs    VDD   cap_cmim w=26u l=26u
xci  qy    VDD   cap_cmim w=62u l=62u

* quarter replica of the load at its standing current, a reference for qy
* that the output swings leave alone
xrl  qr    qg    VDD  VDD sg13_lv_pmos w=2u   l=8u   ng=1
xrf  VDD   qr    qg   VSS sg13_lv_nmos w=8u   l=1u   ng=2
xrs  qg    vbn   VSS  VSS sg13_lv_nmos w=1u   l=4u   ng=1
xrt  qr    vbn   VSS  VSS sg13_lv_nmos w=2u   l=12u  ng=2
xrc  qr    VDD   cap_cmim w=14u l=14u

* integrator output: a degenerated pair compares qy with qr, so the current
* into the output node is bounded by its tail
xi1  gi    qy    ia   VSS sg13_lv_nmos w=4u   l=1u   ng=1
xi2  VDD   qr    ib   VSS sg13_lv_nmos w=4u   l=1u   ng=1
xri  ia    ib    VSS  rhigh w=0.5u l=64u b=0
xti1 ia    vbn   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2
xti2 ib    vbn   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2
xdi  gi    gi    VDD  VDD sg13_lv_pmos w=8u   l=2u   ng=2
xpi  vcmfb_out gi VDD VDD sg13_lv_pmos w=8u   l=2u   ng=2
xsi  vcmfb_out vbn VSS VSS sg13_lv_nmos w=2u   l=4u   ng=2
xwu  VDD   qr    qy   VSS sg13_lv_nmos w=0.5u l=4u   ng=1

* ------------------------------------------------------------------------------
* Unit 1 share of the vcmfb load
* ------------------------------------------------------------------------------

* Each unit that is on adds one diode and its standing current to vcmfb, so
* the line's conductance and pole and the loop's crossover stay put over the
* modes. The standing current is a copy of one drive on vbn.
xsn  sn    vbn   VSS  VSS sg13_lv_nmos w=1.5u l=3u   ng=1
xsk  sg    vbnc  sn   VSS sg13_lv_nmos w=1.5u l=2u   ng=1
xsp  sg    sg    VDD  VDD sg13_lv_pmos w=2u   l=2u   ng=1
xsc  vcmfb_out sg VDD VDD sg13_lv_pmos w=2u   l=2u   ng=1
xsd  vcmfb_out vcmfb_out VSS VSS sg13_lv_nmos w=1.5u l=3u ng=1

.ends karto_cmfb
