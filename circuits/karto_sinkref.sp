* karto_sinkref.sp
* ------------------------------------------------------------------------------
* karto_sinkref.sp    sink gate from source less input current
* ------------------------------------------------------------------------------

.subckt karto_sinkref VDD VSS VCM vbt vbp vbpc vbnc vbn

* half-scale copy of one unit half
xm3  fr   vbp   VDD  VDD sg13_lv_pmos w=24u  l=3u   ng=6   $ folding source, 6 of its 12 fingers
xm1  fr   VCM   tr   VSS sg13_lv_nmos w=3.2u l=1u   ng=1   $ input device, 1 of 2 fingers
xm0  tr   vbt   VSS  VSS sg13_lv_nmos w=8u   l=4u   ng=2   $ tail, 2 of the 4 fingers behind one input
xm5  out  vbpc  fr   VDD sg13_lv_pmos w=16u  l=0.5u ng=4   $ PMOS cascode, 4 of 8 fingers
xm7  out  vbnc  nr   VSS sg13_lv_nmos w=8u   l=2u   ng=2   $ NMOS cascode, 2 of 4 fingers
xm9  nr   vbn   VSS  VSS sg13_lv_nmos w=12u  l=6u   ng=3   $ fixed sink, 3 of 6 fingers
xm11 nr   vbn   VSS  VSS sg13_lv_nmos w=0.75u l=3u  ng=1   $ vcmfb sink at rest, half of one

* output held at VCM
* An amplifier sets vbn so that the copy's output sits on VCM. A diode
* connection would leave both cascodes of the copy near vbn, 0.2 V to 0.35 V
* below the unit outputs, and the sinks 1% to 2% off through DIBL. The
* amplifier's output is mirrored down, because its input pair has no
* headroom above vbn.

* compensation
* The zero near 0.8 MHz leaves a slow settling tail that the output CM sees
* after every mode change. A 9.1 pF capacitor with its zero at 0.47 MHz gave
* 5 deg more margin and took 0.3 us longer to recover in mode 10 at ss_cold.
xr1  out  nz    VSS  rppd w=0.5u l=24u b=3                 $ about 50 kOhm, output pole near 50 MHz
xcz  nz   VSS   cap_cmim w=52u l=52u                       $ 4 pF, zero near 0.8 MHz, no DC current from the output

* amplifier
xa1  da   out   ta   VSS sg13_lv_nmos w=2u   l=1u   ng=1   $ weak inversion
xa2  db   VCM   ta   VSS sg13_lv_nmos w=2u   l=1u   ng=1
xa0  ta   vbt   VSS  VSS sg13_lv_nmos w=2u   l=4u   ng=2   $ about 1.3 uA
xa3  da   da    VDD  VDD sg13_lv_pmos w=1u   l=1u   ng=1
xa5  db   db    VDD  VDD sg13_lv_pmos w=1u   l=1u   ng=1
xa4  vbn  da    VDD  VDD sg13_lv_pmos w=4u   l=1u   ng=4   $ four times, slews vbn at start-up and mode changes
xa6  dn   db    VDD  VDD sg13_lv_pmos w=4u   l=1u   ng=4
xa7  dn   dn    VSS  VSS sg13_lv_nmos w=2u   l=0.5u ng=2   $ short, so the pull-down mirror's pole stays near 100 MHz
xa8  vbn  dn    VSS  VSS sg13_lv_nmos w=2u   l=0.5u ng=2

.ends karto_sinkref
