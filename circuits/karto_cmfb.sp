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

* loads, copy into the output node and its standing part
xlp1 ps    ps    VDD  VDD sg13_lv_pmos w=6u   l=2u   ng=3
xlp2 pr    pr    VDD  VDD sg13_lv_pmos w=6u   l=2u   ng=3
xlp3 nx    ps    VDD  VDD sg13_lv_pmos w=8u   l=2u   ng=4
xsub ns    vbn   VSS  VSS sg13_lv_nmos w=6u   l=4u   ng=6
xmc  nx    VCM   ns   VSS sg13_lv_nmos w=4u   l=1u   ng=2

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
xci  qy    VSS   cap_cmim w=44u l=44u

* integrator output: a degenerated pair compares qy with qs, so the current
* into the output node is bounded by its tail
xi1  gi    qy    ia   VSS sg13_lv_nmos w=4u   l=1u   ng=1
xi2  VDD   qs    ib   VSS sg13_lv_nmos w=4u   l=1u   ng=1
xri  ia    ib    VSS  rhigh w=0.5u l=64u b=0
xti1 ia    vbn   VSS  VSS sg13_lv_nmos w=1u   l=4u   ng=1
xti2 ib    vbn   VSS  VSS sg13_lv_nmos w=1u   l=4u   ng=1
xdi  gi    gi    VDD  VDD sg13_lv_pmos w=8u   l=2u   ng=2
xpi  nx    gi    VDD  VDD sg13_lv_pmos w=8u   l=2u   ng=2
xsi  ns    vbn   VSS  VSS sg13_lv_nmos w=1u   l=4u   ng=1
xwu  VDD   qs    qy   VSS sg13_lv_nmos w=0.5u l=4u   ng=1

* ------------------------------------------------------------------------------
* Output diode
* ------------------------------------------------------------------------------

xm13 nx    VCM   nd   VSS sg13_lv_nmos w=4u   l=1u   ng=2
xm12 nd    vcmfb_out VSS VSS sg13_lv_nmos w=2u l=4u  ng=2
xm14 VDD   nx    vcmfb_out VSS sg13_lv_nmos w=4u l=1u ng=2
xm15 vcmfb_out vbn VSS VSS sg13_lv_nmos w=12u l=4u   ng=12
xcc  nx    VSS   cap_cmim w=9u l=9u

.ends karto_cmfb
