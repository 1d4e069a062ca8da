* karto_bias.sp
* ------------------------------------------------------------------------------
* karto_bias.sp    trimmed beta-multiplier bias and bias lines
* ------------------------------------------------------------------------------

.subckt karto_bias VDD VSS VCM TRIM0 TRIM1 TRIM2 TRIM3 vbt vbn vbp vbpc vbnc ITEST

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* The diode device has the current density and length of the input pair, so
* the input gm follows 1/R over process and temperature.
xn1  ng   ng   VSS  VSS sg13_lv_nmos w=3.2u  l=1u   ng=1  $ Iref at the input-pair density
xn2  n2   ng   nr   VSS sg13_lv_nmos w=12.8u l=1u   ng=4  $ K = 4

* The K device sits under a regulated cascode, so its drain stays at the
* diode voltage of xn1 whatever pg does. Under a plain cascode n2 moved 9 mV
* over the supply range, which moved Iref by 0.8%.
xn11 pg   g11  n2   VSS sg13_lv_nmos w=12.8u l=1u   ng=4  $ cascode at the K device density
xn15 g11  n2   VSS  VSS sg13_lv_nmos w=1.6u  l=1u   ng=1  $ xn1 density, so n2 sits at VGS of xn1
xp14 p14  pg   VDD  VDD sg13_lv_pmos w=8u    l=2u   ng=2  $ Iref/2
xp24 g11  vcp  p14  VDD sg13_lv_pmos w=2u    l=0.5u ng=1  $ cascode, keeps n2 off the supply

* PMOS mirror
xp1  p1   pg   VDD  VDD sg13_lv_pmos w=16u   l=2u   ng=4  $ weak inversion leaves room for the cascode at 1.08 V
xp11 ng   vcp  p1   VDD sg13_lv_pmos w=4u    l=0.5u ng=1  $ cascode, 4 um per Iref like every copy
xp2  pg   pg   VDD  VDD sg13_lv_pmos w=16u   l=2u   ng=4  $ diode, its drain sits at VSG at any supply

* cascode gate
* A triode copy of the mirror device under a copy of the cascode sets vcp, so
* every mirror device above a cascode on vcp sees 0.15 V to 0.33 V across the
* corners. A single weak diode gave 0.23 V to 0.50 V.
xp16 q13  vcp  VDD  VDD sg13_lv_pmos w=0.6u  l=2u   ng=1  $ mirror replica, narrow for its triode drop
xp13 vcp  vcp  q13  VDD sg13_lv_pmos w=2u    l=0.5u ng=1  $ cascode replica at Iref/2
xn16 vcp  g11  c12  VSS sg13_lv_nmos w=1.6u  l=1u   ng=1  $ cascode, narrow so c12 stays low
xn12 c12  ng   VSS  VSS sg13_lv_nmos w=1.6u  l=1u   ng=1  $ Iref/2
xs4  vcp  sx   VSS  VSS sg13_lv_nmos w=1u    l=1u   ng=1  $ start-up opens the cascodes with pg

* ------------------------------------------------------------------------------
* Trim resistor
* ------------------------------------------------------------------------------

* A set bit shorts its segment, so a higher code lowers R and raises the
* current. The segments sit at the VSS end, where the switches see full drive.
* The rhigh part takes 8% of R at code 8, and its negative temperature
* coefficient flattens gm over temperature. With rppd alone the input gm
* moved +2.3% at -40 C and -2.2% at 85 C.
xrh  nr   nh   VSS  rhigh w=1u l=0.6u  b=0              $ 1.0 kOhm with heads
xrb  nh   t8   VSS  rppd  w=2u l=69.58u b=0             $ fixed part, 0.83 of R at code 8 with xrh
xrs1 t8   t4   VSS  rppd  w=2u l=1.98u  b=0             $ 293 Ohm with heads, 2.4% of R at code 8
xrs2 t4   t2   VSS  rppd  w=2u l=4.24u  b=0
xrs3 t2   t1   VSS  rppd  w=2u l=8.74u  b=0
xrs4 t1   VSS  VSS  rppd  w=2u l=17.75u b=0

* Every switch has the width of the MSB one. Switches sized in step with their
* segments left 35 Ohm on the LSB, which broke the binary weights, and the
* ITEST steps alternated between 2.5% and 4.5%.
xsw0 t8   tr0  t4   VSS sg13_lv_nmos w=128u l=0.13u ng=32 $ 4 Ohm on, small against the 293 Ohm LSB
xsw1 t4   tr1  t2   VSS sg13_lv_nmos w=128u l=0.13u ng=32
xsw2 t2   tr2  t1   VSS sg13_lv_nmos w=128u l=0.13u ng=32
xsw3 t1   tr3  VSS  VSS sg13_lv_nmos w=128u l=0.13u ng=32

* trim inputs
xi0n tb0  TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ logic drive only
xi0p tb0  TRIM0 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xj0n tr0  tb0   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xj0p tr0  tb0   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xi1n tb1  TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xi1p tb1  TRIM1 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xj1n tr1  tb1   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xj1p tr1  tb1   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xi2n tb2  TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xi2p tb2  TRIM2 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xj2n tr2  tb2   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xj2p tr2  tb2   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xi3n tb3  TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xi3p tb3  TRIM3 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xj3n tr3  tb3   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xj3p tr3  tb3   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* With no current, ng sits at VSS and xs3 lets the weak pull-up raise sx, so
* xs2 pulls pg down until the core conducts and ng turns xs3 on.
xs1  sx   VSS  VDD  VDD sg13_lv_pmos w=0.5u l=20u ng=1   $ tens of nA pull-up
xs3  sx   ng   VSS  VSS sg13_lv_nmos w=4u   l=0.5u ng=1  $ holds sx low once running, even at ss_cold
xs2  pg   sx   VSS  VSS sg13_lv_nmos w=1u   l=1u  ng=1   $ kick

* ------------------------------------------------------------------------------
* Bias lines
* ------------------------------------------------------------------------------

* Every copy of Iref sits under a cascode on vcp, so its drain voltage and its
* current stay put over the supply range.

* vbr: sink gate for the replicas inside this block
xp3  p3   pg   VDD  VDD sg13_lv_pmos w=16u   l=2u   ng=4  $ Iref
xp15 vbr  vcp  p3   VDD sg13_lv_pmos w=4u    l=0.5u ng=1  $ cascode
xn3  vbr  vbr  VSS  VSS sg13_lv_nmos w=4u    l=2u   ng=1  $ tail density and finger

* vbn: fixed sinks, from a replica of source less input current
xsr  VDD  VSS  VCM  vbt  vbp  vbpc vbnc vbn  karto_sinkref

* vbt: input device on VCM over a tail copy, so the tail sees the unit's
* drain voltage at every supply
* The replica's drain is lifted above vbt by a resistor that carries a fixed
* sink current. The tail copy then takes exactly what xp9 gives less that
* current, and the replica stays saturated at 1.32 V, where its drain on vbt
* alone left it 50 mV across and let the tail run 0.9% high.
xp9  p9   pg   VDD  VDD sg13_lv_pmos w=40u   l=2u   ng=10 $ 2.5 Iref, one input device's share and the shift
xp19 d9   vcp  p9   VDD sg13_lv_pmos w=10u   l=0.5u ng=2  $ cascode
xn9  d9   VCM  tr   VSS sg13_lv_nmos w=6.4u  l=1u   ng=2  $ input device replica
xn10 tr   vbt  VSS  VSS sg13_lv_nmos w=16u   l=4u   ng=4  $ half a tail
xrl  d9   vbt  VSS  rhigh w=0.5u l=13u b=1                $ 80 kOhm, falls with temperature against the PTAT current
xn17 vbt  vbr  VSS  VSS sg13_lv_nmos w=2u    l=2u   ng=1  $ Iref/2 through the shift

* vbp: folding-source replica under its cascode, so its drain sits where the
* unit's does
* Both replica devices have the unit's density, so px sits on the folding
* node and the sources keep their 5 Iref close to VDS,sat. The branch runs at
* 2 Iref because the diode alone pulls vbp back after a mode change, when
* the source gates of two units parked at VDD join the line. At Iref the
* output CM of the whole bench came back in 2.02 us at ss_cold in mode 10.
xn7  vbp  vbnc nx4  VSS sg13_lv_nmos w=10.8u l=2u   ng=2  $ unit cascode density, so nx4 sits with the unit sink drains
xn4  nx4  vbr  VSS  VSS sg13_lv_nmos w=8u    l=2u   ng=2  $ 2 Iref
xp4  vbp  vbpc px   VDD sg13_lv_pmos w=21.6u l=0.5u ng=6  $ cascode replica, two thirds of the unit's 3 Iref cascode
xp5  px   vbp  VDD  VDD sg13_lv_pmos w=19.2u l=3u   ng=6  $ two fifths of a folding source

* vbpc: short diode, so the folding node tracks the sources' VDS,sat
* The diode has the cascode's length, so VDD - fa follows VDS,sat of the
* sources from -40 C to 85 C and leaves them 27 mV to 42 mV above it at every
* corner with the outputs at VCM. The 1.5 um diode at 4 Iref that stood here
* gave 50 mV at -40 C and 105 mV at 85 C.
xn8  vbpc vbnc nx5  VSS sg13_lv_nmos w=8u    l=2u   ng=2  $ cascode, in triode at ss_hot and harmless there
xn5  nx5  vbr  VSS  VSS sg13_lv_nmos w=8u    l=2u   ng=2  $ 2 Iref
xp6  vbpc vbpc VDD  VDD sg13_lv_pmos w=1.15u l=0.5u ng=1  $ sets the source margin, 50 nm of width moves it by 4 mV to 7 mV

* vbnc: long diode, sets the sink drains 29 mV to 52 mV above their VDS,sat
xp7  p7   pg   VDD  VDD sg13_lv_pmos w=32u   l=2u   ng=8  $ 2 Iref
xp17 vbnc vcp  p7   VDD sg13_lv_pmos w=8u    l=0.5u ng=2  $ cascode
xn6  vbnc vbnc VSS  VSS sg13_lv_nmos w=2u    l=3u   ng=2  $ wide-swing diode

* swing limit at ss_hot
* With the outputs held 0.2 V from VCM at ss_hot, one device of the crowded
* stack is below VDS,sat wherever vbpc and vbnc are placed. Each stack needs
* about 0.38 V there against the 0.34 V left at 1.08 V. The lines are held
* near the peak of the centre gain, which leaves the cascodes xm5 and xm8 of
* the unit 80 mV below VDS,sat at the held outputs.

* test copy of the reference current
xp8  p8   pg   VDD  VDD sg13_lv_pmos w=16u   l=2u   ng=4  $ 1:1 with xp1 and xp2
xp18 ITEST vcp p8   VDD sg13_lv_pmos w=4u    l=0.5u ng=1  $ cascode, so the copy holds at the 0.6 V pin

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* The lines must take the charge of three units turning on at once.
xcd1 vbn  VSS  cap_cmim w=40u l=40u                       $ 2.4 pF
xcd6 vbt  VSS  cap_cmim w=40u l=40u
xcd2 vbnc VSS  cap_cmim w=30u l=30u                       $ 1.4 pF
xcd3 VDD  vbp  cap_cmim w=40u l=40u
xcd4 VDD  vbpc cap_cmim w=30u l=30u
xcd5 VDD  pg   cap_cmim w=10u l=10u                       $ steadies the mirror gate

* estimated wire loads
cw_pg  pg   VSS 15f                                       $ mirror gate across the block
cw_ng  ng   VSS 5f
cw_nr  nr   VSS 10f                                       $ trim resistor run

.ends karto_bias
