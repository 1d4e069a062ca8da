* karto_cmfb.sp
* ------------------------------------------------------------------------------
* karto_cmfb.sp    differential-difference common-mode feedback amplifier
* ------------------------------------------------------------------------------

.subckt karto_cmfb VDD VSS OUTP OUTN VCM vbn vbnc vcmfb_out

* ------------------------------------------------------------------------------
* Fast path
* ------------------------------------------------------------------------------

* sensing pairs, degenerated between split tails
xp1  ps    OUTP  pa   VSS sg13_lv_nmos w=8u   l=1u   ng=2            $ fast pair, gm/Id near 15
xp2  pr    VCM   pb   VSS sg13_lv_nmos w=8u   l=1u   ng=2
xp3  ps    OUTN  pc   VSS sg13_lv_nmos w=8u   l=1u   ng=2
xp4  pr    VCM   pd   VSS sg13_lv_nmos w=8u   l=1u   ng=2
xrp1 pa    pb    VSS  rhigh w=0.5u l=26u b=1                         $ about 160 kOhm, pair linear with each output 0.2 V off at ss_cold
xrp2 pc    pd    VSS  rhigh w=0.5u l=26u b=1
xtp1 pa    vbn   VSS  VSS sg13_lv_nmos w=3u   l=4u   ng=3            $ 1.7 uA each side at tt, long to match across the split
xtp2 pb    vbn   VSS  VSS sg13_lv_nmos w=3u   l=4u   ng=3
xtp3 pc    vbn   VSS  VSS sg13_lv_nmos w=3u   l=4u   ng=3
xtp4 pd    vbn   VSS  VSS sg13_lv_nmos w=3u   l=4u   ng=3

* loads, and their difference into vcmfb_out
xlp1 ps    ps    VDD  VDD sg13_lv_pmos w=6u   l=2u   ng=3            $ diode, sets the fast gain with the degeneration
xlp2 pr    pr    VDD  VDD sg13_lv_pmos w=6u   l=2u   ng=3
xlp3 vcmfb_out ps VDD VDD sg13_lv_pmos w=6u   l=2u   ng=3            $ copy of the sensing diode
xlp4 gr    pr    VDD  VDD sg13_lv_pmos w=6u   l=2u   ng=3            $ copy of the reference diode
xdr  gr    gr    VSS  VSS sg13_lv_nmos w=3u   l=2u   ng=1            $ folds the reference current onto vcmfb_out
xmr  vcmfb_out gr VSS VSS sg13_lv_nmos w=3u   l=2u   ng=1

* ------------------------------------------------------------------------------
* Integrating path
* ------------------------------------------------------------------------------

* sensing pairs under cascodes, so the integrating node swings freely
xq1  qsi   OUTP  qa   VSS sg13_lv_nmos w=16u  l=2u   ng=4            $ large and long, its offset is the loop's offset
xq2  qyi   VCM   qb   VSS sg13_lv_nmos w=16u  l=2u   ng=4
xq3  qsi   OUTN  qc   VSS sg13_lv_nmos w=16u  l=2u   ng=4
xq4  qyi   VCM   qd   VSS sg13_lv_nmos w=16u  l=2u   ng=4
xrq1 qa    qb    VSS  rhigh w=0.5u l=30u b=1                         $ about 160 kOhm, range against the swing
xrq2 qc    qd    VSS  rhigh w=0.5u l=30u b=1
xtq1 qa    vbn   VSS  VSS sg13_lv_nmos w=4u   l=12u  ng=4            $ long tails, 1.0 uA each side at tt
xtq2 qb    vbn   VSS  VSS sg13_lv_nmos w=4u   l=12u  ng=4
xtq3 qc    vbn   VSS  VSS sg13_lv_nmos w=4u   l=12u  ng=4
xtq4 qd    vbn   VSS  VSS sg13_lv_nmos w=4u   l=12u  ng=4
xcs  qs    vcas  qsi  VSS sg13_lv_nmos w=16u  l=2u   ng=4            $ cascode, keeps the pair's drains still
xcr  qy    vcas  qyi  VSS sg13_lv_nmos w=16u  l=2u   ng=4
xvf  VSS   VCM   vcas VDD sg13_lv_pmos w=2u   l=1u   ng=2            $ narrow follower, so the pair at the high output keeps its VDS at 85 C
xrv  VDD   vcas  VSS  rhigh w=0.5u l=100u b=3                        $ follower current, about 0.16 uA at tt

* mirror load, its diode level-shifted by a follower
xlq1 qs    gl    VDD  VDD sg13_lv_pmos w=8u   l=8u   ng=2            $ long mirror, small offset share
xlq2 qy    gl    VDD  VDD sg13_lv_pmos w=8u   l=8u   ng=2
xfl  VDD   qs    gl   VSS sg13_lv_nmos w=16u  l=1u   ng=4            $ level shift, leaves the mirror headroom
xsl  gl    vbn   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2            $ shifter current
xcq  qs    VDD   cap_cmim w=26u l=26u                                $ 1 pF, holds the shifter loop's margin
xci  qy    qr    cap_cmim w=62u l=62u                                $ integrating capacitor across the output pair's inputs

* quarter replica of the load at its standing current, a reference for qy
* that the output swings leave alone
xrl  qr    qg    VDD  VDD sg13_lv_pmos w=2u   l=8u   ng=1            $ quarter of the load at a quarter of its current
xrf  VDD   qr    qg   VSS sg13_lv_nmos w=8u   l=1u   ng=2            $ quarter-size shifter
xrs  qg    vbn   VSS  VSS sg13_lv_nmos w=1u   l=4u   ng=1            $ shifter current, half, as xrf is half of xfl
xrt  qr    vbn   VSS  VSS sg13_lv_nmos w=2u   l=12u  ng=2            $ standing current of one load side, a quarter
xrc  qr    VDD   cap_cmim w=14u l=14u                                $ 0.3 pF, holds the replica stable

* integrator output: a degenerated pair compares qy with qr, so the current
* into the output node is bounded by its tail
* The integrating capacitor holds qy - qr, not qy alone. Both nodes then come
* up together at power-up, and a dip of vbn at a mode change moves them
* together, so neither winds the integrator. With the capacitor to VDD the
* output CM took about 8 us to settle after power-up.
xi1  gi    qy    ia   VSS sg13_lv_nmos w=4u   l=1u   ng=1            $ compares qy with the replica level
xi2  VDD   qr    ib   VSS sg13_lv_nmos w=4u   l=1u   ng=1
xri  ia    ib    VSS  rhigh w=0.5u l=32u b=0                         $ about 90 kOhm, full output current within about 60 mV
xti1 ia    vbn   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2            $ 1.2 uA at tt, bounds the integrator's current into vcmfb
xti2 ib    vbn   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2
xdi  gi    gi    VDD  VDD sg13_lv_pmos w=8u   l=2u   ng=2            $ mirror into vcmfb_out
xpi  vcmfb_out gi VDD VDD sg13_lv_pmos w=8u   l=2u   ng=2
xsi  vcmfb_out vbn VSS VSS sg13_lv_nmos w=2u   l=4u   ng=2           $ standing sink, balances xpi at rest
xwu  VDD   qr    qy   VSS sg13_lv_nmos w=0.5u l=4u   ng=1            $ clamps qy near the replica level, so the integrator winds up little

* ------------------------------------------------------------------------------
* Unit 1 share of the vcmfb load
* ------------------------------------------------------------------------------

* Each unit that is on adds one diode and its standing current to vcmfb, so
* the line's conductance and pole and the loop's crossover stay put over the
* modes. The standing current is a copy of one drive on vbn.
xsn  sn    vbn   VSS  VSS sg13_lv_nmos w=1.5u l=3u   ng=1            $ copy of one CM drive's current
xsk  sg    vbnc  sn   VSS sg13_lv_nmos w=1.5u l=2u   ng=1            $ cascode, as on the unit sinks
xsp  sg    sg    VDD  VDD sg13_lv_pmos w=2u   l=2u   ng=1            $ mirror to the vcmfb load
xsc  vcmfb_out sg VDD VDD sg13_lv_pmos w=2u   l=2u   ng=1
xsd  vcmfb_out vcmfb_out VSS VSS sg13_lv_nmos w=1.5u l=3u ng=1       $ diode load on vcmfb, one per unit that is on

.ends karto_cmfb
