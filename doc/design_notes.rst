==================
KARTO design notes
==================

Each design failure met while building KARTO is kept here with its cause and
its fix. Figures name the run that gave them.

1. Unit amplifier
=================

1.1 Low DC gain of the first unit
---------------------------------

The first unit (NMOS cascodes 4 um by 0.5 um, PMOS folding sources 16 um by
1 um) gave 50.9 dB at tt in a scratch AC run with ideal bias, so the corners
had no margin on the 50 dB row. The NMOS cascode at L = 0.5 um has an
intrinsic gain near 17 at 12 uA, and the folding source's output conductance
loaded the upper cascode. The NMOS cascodes were lengthened to 2 um and the
folding sources to 2 um, which gave 56.1 dB at tt. The cascode's drain-source
voltage matters as much as its length here, because in moderate inversion the
PSP model's output conductance stays high below about 0.3 V.

1.2 Replica finger width
------------------------

A scratch replica of the sink density with 16 um fingers set vbn 32 mV lower
than one with 4 um fingers at the same current density (tt), which moved every
unit current by tens of percent. The weak-inversion current of this process
depends on finger width. Every bias replica therefore uses the finger width
and length of the device that it biases.

1.3 Sinks in triode
-------------------

The fixed sinks (4.8 um by 4 um at 2 uA/um) ran in strong inversion, and
with their drains near 0.19 V they had a gm/gds of only 6, which held the DC
gain at 48.0 dB at tt in the first ac run with the bias block (trim code 4).
The tail, the sinks, the vbn diode and the CMFB tails now share L = 2 um and
4 um fingers at about 1.1 uA/um, which took the gain to 53.3 dB at tt in the
next ac run.


1.4 Output stacks short of headroom at ss_hot
---------------------------------------------

With the outputs held at VCM +- 0.2 V at ss_hot (VDD 1.08 V, VCM 0.54 V) the
high output leaves 0.34 V across the PMOS source and cascode, and the low
output 0.34 V across the NMOS cascode and sink. The kit's PSP model puts
VDS,sat of an sg13_lv device at 85 C no lower than about 0.13 V even in deep
weak inversion (scratch operating points at 12 uA and 30 uA, widths up to
400 um), so two devices with 50 mV each above VDS,sat need at least 0.36 V.
The margin of 50 mV at ss_hot is therefore out of reach at this supply and
common mode, and it stands in the pending list with the best figure. Three
sizings were run with the ac bench's headroom deck at ss_hot (schematic):

.. list-table:: Output stack headroom at ss_hot
   :header-rows: 1

   * - Sizing
     - Smallest VDS - VDS,sat
     - Device
   * - Sources 48u/3u, PMOS cascodes 32u/0.5u, sinks 24u/6u (commit 0cb0f03)
     - -126 mV
     - PMOS cascode at the high output
   * - PMOS cascodes 24u/0.5u, wider CMFB (uncommitted variant)
     - -124 mV
     - PMOS cascode at the high output
   * - Every stack device twice as wide, replicas in step (scratch)
     - -134 mV, with +127 mV on the source below it
     - PMOS cascode at the high output

The third sizing shows the limit: the source and cascode margins of one stack
add up to -7 mV, so re-centring vbpc could bring both only near zero, for
about 2,700 um2 more device area in a core already over its area bound. The
present sizing stays, and the ss_cold figure (27 mV) is listed with it.

1.5 Slow settling tail at ss_hot
--------------------------------

The settle bench at ss_hot read 122 ns on the extracted core (commit
5226997). The step reached 0.1% at 58 ns, overshot by 0.13% and came back
with a time constant near 100 ns. A scratch run of the same deck showed vbpc
and vbnc kicked by 5 mV at the step and recovering over 150 ns, because each
line was held by a diode at Iref against about 1.5 pF of decoupling and
cascode gates. At ss_hot the cascodes at the high and low outputs sit in
triode (section 1.4), so their current follows their gate line instead of
rejecting it. The vbpc and vbnc branches now run at 4 Iref with diodes four
times as wide, which keeps their voltages and cuts their impedance by four;
the settle bench at ss_hot then read 63 ns (schematic bias, extracted core,
commit d29ec42).

1.6 Closed-loop gain low at ff, 1.08 V, 85 C
--------------------------------------------

At the crossing of the fast process with 1.08 V and 85 C, the whole bench
read a closed-loop gain of 1.935 to 1.937 in every mode, outside its 3% check,
so modes_ok was 0 (``make crossings`` on commit 946f5fe). The ac bench there
read 51.8 dB of DC gain at the centre and a stack headroom of -120 mV at
VCM +- 0.2 V, the same shortfall as at ss_hot (section 1.4). No fix is made
yet, and the crossing stands in the pending list.

1.7 Swing lost at ss_hot with the stacks biased over the box
-------------------------------------------------------------

With vbpc and vbnc placed over the five corners, the swing bench reads a
gain drop at +-0.2 V per output of 1.87 dB at tt, 1.50 dB at ss_cold,
2.72 dB at ff_hot, 18.3 dB at ss_hot and 0.85 dB at ff_cold (schematic,
commit 0cc50b2). At ss_hot each crowded stack has 0.34 V, and the kit's
VDS,sat of the unit devices adds to about 0.38 V there (source 0.233 V and
PMOS cascode 0.158 V at the high output, sink 0.206 V and NMOS cascode
0.186 V at the low output). Both cascodes sit in triode, xm5 and xm6 80 mV
below VDS,sat and xm7 and xm8 83 mV below, with their output conductance
raised 22 and 10 times. Three placements were run:

.. list-table:: Cascode line placement at ss_hot
   :header-rows: 1

   * - Placement
     - Swing gain drop
     - Centre gain
   * - Lines forced by sources in a copy of the swing deck, 45 points of
       VDD - vbpc from 0.62 V to 0.86 V and vbnc from 0.50 V to 0.72 V
     - 4.6 dB at best, 15.3 dB at best with the centre at 52 dB or more
     - 45 dB to 46 dB at the best point
   * - Diodes xp6 1.3 um and xn6 2.4 um wide
     - 15.2 dB
     - 51.8 dB
   * - Diodes xp6 1.25 um and xn6 2.2 um wide
     - 16.6 dB
     - 52.4 dB

Any bias branch only moves these two voltages, so the first row bounds every
placement. The lines stay near the peak of the centre gain, and the swing
row at ss_hot stands in the pending list with 18.3 dB. A fix needs lower
VDS,sat in the stack devices (other W/L for xm3 to xm10) or less current,
which changes the unit's offset and gain budgets, and it was not made.

2. Common-mode loop
===================

2.1 CM phase margin below 60 degrees
------------------------------------

With a plain differential-difference CMFB (1 uA sensing devices, mirror gain
2), the CM loop of the core with ideal bias had 59.8 degrees in mode 11 at tt
and 56.9 degrees at ff_hot. The crossover (7.5 MHz) sat too close to the poles
of the vcmfb line and of the mirror node. In weak inversion the mirror gain
cancels out of the loop gain, so only the sensing transconductance and the
current of the vcmfb-controlled sink part set the crossover. The sensing pairs
were degenerated with about 50 kOhm of rppd between split tails, which also
widens their input range, and the mirror gain was raised to 3 to move the
vcmfb pole up. The margin became 72 to 84 degrees over the three corners
(scratch runs, ideal bias).

2.2 Output common mode off by 40 mV at the corners
--------------------------------------------------

With the bias block in place, the output common mode sat 17 mV low at tt,
43 mV high at ss_cold and 51 mV low at ff_hot (scratch operating points,
code 8). The current that the units need on vcmfb stays within 5% of Iref
over the corners, but the copy from the CMFB diode to the unit sinks moved by
11%: the sinks on vcmfb were narrow, strongly inverted devices whose drains
sit at the cascode source, while the diode's drain sat at its gate. The
degenerated DDA gives only about 3 mV of output common mode for each percent
of current error, so the copy had to be made exact rather than the loop made
faster. The unit sinks on vcmfb are now one 4 um tail finger each, the CMFB
diode is two such fingers under a cascode on vbnc, so that its drain sits
where the sink drains do, and the CMFB tails are 4 um fingers on vbn. The
whole bench at tt then read 3 mV of common-mode error. After the trim change
of 4.5 the whole bench read 21.8 mV at ss_cold, so the CMFB mirror gain was
moved from 0.75 to 0.78, which spreads the static error between +13 mV at
ss_cold and -15 mV at ff_hot (scratch operating points, code 8).

2.3 Narrow CMFB tails at ss_cold
--------------------------------

CMFB tails of 0.5 um and then 2 um fingers carried 0.38 to 0.48 Iref over the
corners where 0.5 Iref was drawn, because the weak-inversion current of this
process depends on finger width (see 1.2). They are now 4 um fingers at Iref.


2.4 Sink reference with narrow fingers
--------------------------------------

The first sink reference drew its replica with 2 um tail and 3 um diode
fingers at the unit's current density, and the whole bench at tt read the
output CM 79 mV from VCM (commit dbba8cc). Narrow fingers carry a different
threshold and output conductance from the unit's wide ones, so the replica's
current ratio was off by several percent, which the CM loop could not take
up. The sink reference now copies the unit's own fingers (half a unit half)
and an amplifier holds the copy's output on VCM, so every copy device sits
at the unit's drain voltages (whole bench at tt on the schematic, cm_err 6.2 mV,
commit 5226997).

2.5 Output CM off at ff_hot with units parked
---------------------------------------------

The whole bench at ff_hot reads the output CM 18.7 mV from VCM in mode 00 and
8.4 mV in mode 11 (extracted core, code 8, commit 5226997), and the error is
already there at rest. Scratch operating points showed that every off unit,
with its sink and cascode gates parked at VSS, still leaks about 46 nA out of
each output at 85 C on the fast corner. In mode 00 the CM loop of the one
unit that is on must take about 138 nA from the three parked units, and the
error follows that current divided by the loop gain of the units that are
on. Parking the off units' NMOS cascode gates differently in the power-down
switches, or a higher CM loop gain, could mend it. Neither was tried, and
the figure stands in the pending list.

2.6 Output CM under mismatch and a slow CM path
-----------------------------------------------

The offset bench, which now prints the output CM of each sample, reads a
sigma of 24.2 mV (-59.0 mV to +61.0 mV) over its 100 samples at tt in mode 00
(commit 0f8b8b7 with the print added, schematic mismatch). The sink reference
sets the fixed sinks from a half-scale copy, and the CM loop takes up the
copy's mismatch to the units at only about 3 mV of output CM for each percent
of the copy's sink current, because its DC gain is 28.7 dB with the
dominant pole at the outputs (about 20 kHz in mode 00).

A slow second path was tried in three variants on the extracted core
(uncommitted, scratch runs). An integrator compared vcmfb with vbn, which the
CMFB's diode equals when the CMFB is balanced, and drove the gate of one
fixed finger and the vcmfb finger of the copy (37% of its sink), with its
capacitor from the trim line to vbn.

.. list-table:: Slow CM path variants
   :header-rows: 1

   * - Variant
     - Result
   * - Five-transistor integrator, 140 nA tail, 2 pF
     - ac at ss_cold: the CM loop crossed at 0.73 MHz to 1.35 MHz with 24.3
       to 30.5 degrees, because the integrator's zero lay near the CM
       crossover.
   * - Five-transistor integrator, 30 nA tail, 8 um by 8 um pair, 5 pF
     - Offset bench at tt: CM sigma 7.0 mV (-27.2 mV to +11.2 mV). whole at
       ss_cold: cm_err 24.7 mV to 37.8 mV and modes_ok 1, at ff_hot 19.1 mV
       to 24.7 mV. Every mode change and the power-up leave a charge on the
       integrator that decays over several microseconds, and with the
       outputs 0.4 V apart the CMFB's gain falls from 0.3 to 0.11, so the
       integrator's own offset of 1.4 mV moves the CM by about 13 mV.
   * - Integrator whose pair currents reach the capacitor at one tenth
     - Operating point at ss_cold: the mirrors' unequal drain voltages left
       vcmfb 3.5 mV above vbn and the CM 12.8 mV high, and the zero fell
       near 2 kHz.

An integrator slow enough to leave the CM phase margin and the mode changes
alone corrects mismatch only tens of microseconds after power-up, and it
must sense the outputs with an offset well under 1 mV, because a millivolt
on its trim line moves the CM by about 12 mV. None of the variants was kept.
The CM error under mismatch stands in the pending list with the figure of
the offset bench.

2.7 CMFB gain lost with the outputs apart
-----------------------------------------

At ss_cold the whole bench reads its CM errors of 11.7 mV to 15.7 mV only
after the step, with the outputs 0.4 V apart. With the outputs forced at
VCM + c +- d (scratch operating points, schematic core, ss_cold, commit
c3c66c4), the CMFB balances at c = +2.4 mV with the outputs together and at
about -36 mV with d = 0.2 V, and the gain from c to vcmfb falls from 0.34 to
0.055. Each degenerated pair steers its whole current at about I R, 0.18 V,
so at 0.2 V per output both pairs are past their range and the sum no longer
follows the CM.

Twice the tail current (tails and output diode at 4 um by 4 um, four
fingers) widens the range to about 0.36 V, and the same operating points
then gave a balance of +4.3 mV together and -3.9 mV apart, with a gain of
0.22 and 0.145. The CM loop gain is set by the CMFB's transconductance over
its tail current, which falls as the range widens, so this costs about
4.7 dB of CM loop gain and would raise the ff_hot error of section 2.5 by
about 1.7 times, past the whole bench's 25 mV. The change was not made. A
wider range at the same loop gain needs a larger vcmfb share of the unit
sinks, which changes the units and the drawn core.

2.8 Proportional CM loop short of gain
--------------------------------------

A proportional CMFB with the plan's g_cm of 32 uS per output and a crossover
near 4.6 MHz in mode 00 must hold its range at +-0.2 V per output at
ss_cold and keep 65 deg of margin, and a first cut with a follower into the
vcmfb line had a local loop of only 26 deg to 34 deg at ff_hot in mode 11.
The CMFB was therefore built as a PI loop. A fast degenerated DDA sets the
crossover with the output pole dominant, and a cascoded DDA integrates on a
5.8 pF MIM capacitor and adds a bounded current into vcmfb_out. Every unit
that is on adds one diode slice to the vcmfb line (unit 1 in the CMFB, the
others in their pdsw), so the line's conductance grows with the drive and
the crossover stays put over the modes. On the schematic of commit 04361e0
the ac bench reads a CM crossover of 2.49 MHz to 2.65 MHz over the modes at
ff_hot, the highest corner, with 73.9 deg to 74.6 deg of margin.

The non-dominant phase at 2.6 MHz in mode 11 at ff_hot was worked out pole
by pole from an operating point of the schematic at commit e4bd89a, whose
CMFB differs from the final one only in the integrating path's shifter
currents, and it is listed in the following table.

.. list-table:: Non-dominant CM poles at ff_hot, mode 11
   :header-rows: 1

   * - Node
     - Conductance and capacitance
     - Pole
     - Phase at 2.6 MHz
   * - ps and pr, the DDA's diode loads (the pr path adds gr)
     - 46 uS, 0.21 pF (gr 57 uS, 0.09 pF)
     - 35 MHz (gr 99 MHz)
     - 5.0 deg, averaged over the two paths
   * - vcmfb line, four load slices
     - 72 uS, 0.53 pF
     - 22 MHz
     - 6.9 deg
   * - pdsw gate into the local line
     - 8.4 kOhm, 0.11 pF
     - 170 MHz
     - 0.9 deg
   * - NMOS cascode sources na and nb
     - 0.22 mS, 0.25 pF
     - 140 MHz
     - 1.1 deg

The sum is 13.9 deg, under the 25 deg budget, and the remaining 1.6 deg of
the measured 15.5 deg comes from the integrator's zero.

2.9 Integrator wound up at power-up
-----------------------------------

With the integrating capacitor from qy to VSS, the integrator wound up
during the supply ramp, and the output CM was still off when the first mode
was read. The capacitor now goes from qy to VDD, so qy moves with the supply
during the ramp, and a clamp (xwu) holds qy near the replica level, so the
integrator winds up little while the outputs are far from VCM.

2.10 Replica reference oscillated
---------------------------------

The quarter-size replica that gives the integrator's output pair its
reference level qr has its own level-shift loop. Without a capacitor on qr it
oscillated in transient. The 0.3 pF MIM capacitor xrc holds it.

2.11 Mode changes recovered late
--------------------------------

With the PI loop and the revised bias lines, the output CM came back within
5 mV after a mode change in 2.36 us at ss_cold in mode 10 and 2.08 us at tt
(whole bench, schematic, commit 306219b). Turning two units on joins their
source gates, parked at VDD, to vbp, which rose 90 mV, and their sink gates,
parked at VSS, to vbn, which fell 53 mV. The sink reference then followed
the weak sources down, so vbn fell to 0.24 V, and the output CM swung from
-248 mV to +434 mV. The tail of the recovery followed the last millivolt of
vbp and vbn, which moves the output CM by tens of millivolts through the
drives of four units. The CMFB itself was not the cause (with the
integrator removed the recovery read 2.34 us). Scratch variants at ss_cold
in mode 10:

.. list-table:: Mode-change recovery at ss_cold, mode 10
   :header-rows: 1

   * - Variant of commit 306219b
     - Recovery
   * - None
     - 2.36 us
   * - CMFB tails on vbt instead of vbn
     - 2.33 us
   * - vbp decoupling 2.25 times larger
     - 2.35 us
   * - Integrating path removed
     - 2.34 us
   * - A: sink-reference zero at 0.8 MHz instead of 0.47 MHz
     - 2.03 us
   * - B: A with the integrating capacitor at 2.9 pF
     - 2.02 us
   * - B with the unit tail back at 16u/2u
     - 1.93 us
   * - B with the vbp branch at 2 Iref
     - 1.61 us
   * - B with the vbp branch at 2 Iref and a short pull-down mirror in the
       sink reference
     - 1.60 us
   * - B with the vbp branch at 2 Iref and the sink reference's output
       stage twice as strong
     - 1.54 us, with the sink-reference margin down to 45 deg at ff_hot

The vbp branch now runs at 2 Iref, the pull-down mirror of the sink
reference is short so its pole stays high, and the sink-reference zero sits
at 0.64 MHz (section 4.13). With the CMFB of section 2.8 the whole bench on
the extracted core then passes all four modes at the five corners, with a
worst recovery of 1.79 us at ss_cold in mode 10 (``signoff sim`` of the whole
bench, commit b8dd744).

2.12 Sink-reference copies at four times the area
-------------------------------------------------

The tail copy of the sink reference grew to four times its area (8u/4u), but
its source and sink copies did not. Twice the width and twice the length at
the same current moved the output CM by 172 mV to 232 mV at ss_cold, because
the kit's threshold depends on length. Two copies of the unit device in
series kept the density but added gate area on vbp and vbn, and the
sink-reference margin fell to 54.8 deg at ff_hot with the CM error at
8.5 mV in mode 11 at ss_cold. At the landed area the integrating path holds
the copy's share of the imbalance, which the offset bench reads as part of
the 1.61 mV CM sigma of section 2.8.

2.13 Output CM walk after a differential step
---------------------------------------------

With the final value read 6 us after the step (section 5.9), the gain-of-2
step at ff, 1.08 V, 85 C settled in 197.7 ns. After the step the output CM
rose by about 7 mV over 4 us, and the differential output, whose stacks sit
in triode at VCM +- 0.2 V there (section 1.6), followed it with a time
constant near 1.7 us (scratch transients of the extracted core without the
register, commit 8cce33e).

With the outputs forced at VCM + c +- d and the CM loop broken, each path of
the CMFB was read for the c at which its output current returns to its rest
value. The readings at d = 0.2 V are listed in the following table (scratch
operating points, schematic core, trim code of each process, commit 8cce33e).

.. list-table:: CM read by each CMFB path with the outputs 0.4 V apart
   :header-rows: 1

   * - Corner
     - Fast path
     - Integrating path, follower 16u/1u
     - Integrating path, follower 2u/1u
   * - tt
     - -0.13 mV
     - -0.93 mV
     - -0.95 mV
   * - ss_cold
     - -2.11 mV
     - -2.27 mV
     - -2.29 mV
   * - ff_hot
     - +0.11 mV
     - +1.95 mV
     - -0.57 mV
   * - ss_hot
     - +8.41 mV
     - +2.72 mV
     - +1.50 mV
   * - ff_cold
     - -1.81 mV
     - -4.38 mV
     - -4.39 mV
   * - ff, 1.08 V, 85 C
     - +1.04 mV
     - +6.56 mV
     - +0.12 mV

The fast path holds the output CM for the first microseconds, and the
integrating path sets where it ends, so the walk follows the difference of the
two readings. The integrating pair's drains sit one VGS below vcas, and vcas
was one VSG of the follower xvf above VCM. That VSG falls to 0.25 V at 85 C on
the fast process, which left the sensing device on the high output 47 mV of
VDS at ff, 1.08 V, 85 C and 72 mV at ff_hot. The device entered triode and
under-read that output. xvf was narrowed from 16u/1u to 2u/1u, which raises
vcas by 38 mV to 70 mV over the corners and gives that device 92 mV at ff,
1.08 V, 85 C. The cold readings come from the low output's side. They were
left as they are, because both paths read nearly the same at ss_cold, and at
ff_cold the stacks keep their headroom at 1.32 V.

The one-device change kept the core's area at 19,883 um2. In scratch
transients of the extracted core at ff, 1.08 V, 85 C the walk fell to about 2
mV, the part left by the reset switches' charge, and the error 90 ns after the
step from 0.12% to 0.05% of the step, with the loop released 10 ns or 200 ns
before the step. The settle bench at ff_hot with the supply at 1.08 V read
70.1 ns rising and 71.1 ns falling, with 0.025% of the step left 90 ns after
it (commit afe7214), and the CI run of commit b9e3558 read 69.9 ns and 70.9 ns
there and 73.8 ns at worst over the five corners.

xvf now has two fingers instead of four, so the extracted core holds two
devices fewer, and the fixed-seed mismatch draws land on other devices than
before, so the samples are a different set. The offset row's 100 samples read
a sigma of 2.27 mV and an output CM at most 3.81 mV from VCM, against 2.62 mV
and 3.14 mV before (CI runs of b9e3558 and 664251b). The 200-sample record of
``make mismatch`` was not run again.

3. Register inside ngspice
==========================

3.1 Reset held from time zero
-----------------------------

Icarus takes the time-zero inputs before its processes wait on any edge, so a
reset held low from time zero never cleared the register, and its outputs sat
at 0 in ngspice whatever the mode pins said. The ngspice wrapper of the
register now holds the reset seen by Icarus high for the first nanosecond and
then follows RST_N. The pulse stays on the digital side of the bridges.

3.2 Digital nets merged with ports
----------------------------------

ngspice ignores case, so digital nets named like the ports (rst_n against
RST_N) were merged, and every 1 reached Icarus as unknown. Digital nets in the
wrapper carry a d_ prefix.

3.3 One analysis a process
--------------------------

An operating point before a transient leaves the co-simulated register dead
for the transient, and a second transient in one process hangs. Every
transient bench therefore runs its whole sequence (power-up, register loads,
trim codes) in one transient, and the operating-point and AC benches drive the
block inputs that the register decodes (EN2 = MODE0, EN3 = EN4 = MODE1, no
channel selected) from the tester side of the analog part.

4. Bias
=======

4.1 Replica sinks at the wrong drain voltage
--------------------------------------------

The NMOS sinks that feed the vbp and vbpc branches first had their drains at
the branch voltage, about 0.65 V, while the unit sinks sit near 0.19 V. At
L = 2 um the extra drain voltage gave the replica 8% more current, vbp fell by
16 mV, every folding source carried 15% more than drawn, and the CM loop ran
out of range with both outputs near 0.98 V at tt. Those sinks now sit under a
cascode on vbnc, like the unit sinks.

4.2 Trim steps uneven
---------------------

The first trim switches had 140 Ohm of on-resistance against a 430 Ohm
step, so the code steps alternated between 1.9% and 4.9% (ac bench at tt).
The switches were made four times wider, still scaled with their segments,
and the steps now lie between 2.4% and 4.1%.

4.3 Start-up fault caught only by time
--------------------------------------

With the start-up kick removed, the beta multiplier still left the parked
state after 30.6 us at tt (92 us with the bias of 4.6 to 4.10), carried by
leakage, and both ramps started it through coupling. The planted fault is
therefore caught by the 20 us limit of the parked-state run and by the
comparison with the separately solved conducting point, and not by a bias
that never starts.

4.4 Swing lost at the top at ss_cold
------------------------------------

The swing bench at ss_cold read a 3.84 dB gain drop at 0.8 Vpp (trim code
14). The high output reached 0.77 V against folding nodes at 0.89 V, which
left the PMOS cascode 0.12 V, while the folding sources kept 0.19 V. The
vbpc diode was widened from 0.8 um to 1.1 um, which moves the folding nodes
up by about 35 mV. A scratch run of the same swing deck then read 2.87 dB,
with the centre gain down from 54.3 dB to 53.1 dB, and the first whole
sign-off run agreed (2.87 dB). The trim change of 4.5 raised the current at
ss_cold, and the drop went back to 3.19 dB (swing bench at ss_cold, code 12).
With the output common mode at ss_cold brought down by the CMFB change at the
end of 2.2, the same bench read 2.86 dB.

4.5 GBW below the window at ss_cold
-----------------------------------

The first whole sign-off run read 71.97 MHz in mode 11 at ss_cold against the
72 MHz floor, with 78.7 MHz at tt and 81.9 MHz at ff_hot. The trim at 27 C
had put ss at code 14 of 15 and ff at code 5, so the range was also used
unevenly. The fixed part of the trim resistor was shortened from 98.2 um to
88.4 um, so that code 8 gives about 5 uA at tt, and the trim target was
raised from 4.78 uA to 4.98 uA. The ac bench then chose codes 12, 8 and 3 and
read 74.0, 80.6 and 83.4 MHz at ss_cold, tt and ff_hot.

4.6 Reference current over supply
---------------------------------

With the code held at tt, GBW in mode 11 moved by -5.1% at 1.08 V and +4.5%
at 1.32 V in the first stage's bias (itest and ac benches on the sweep
corners, commit dbba8cc). Three causes were found in turn. With a 4 um by
2 um mirror, pg sat at 0.49 V at 1.08 V and a plain NMOS cascode over the K
device was in triode, so the K device's drain moved 9 mV over the supply and
Iref about 0.8%. The K device now sits under a regulated cascode that holds
its drain at the diode's gate-source voltage, and the wider mirror (16 um by
2 um, weak inversion) raises pg. A single weak diode for the PMOS cascode
gate vcp then gave mirror drains from 0.23 V to 0.50 V over the corners, and
turning the mirror diode into a wide-swing one pushed its cascode into triode
at ss_hot, ff_cold and ff_hot. vcp is now set by a triode copy of the mirror
device under a copy of the cascode (0.15 V to 0.33 V across the mirrors).
Once only xp1 sat under a cascode its ratio followed vcp, so every copy and
the vcp sink were cascoded too. ITEST then held within -0.11% and +0.07%
over supply at tt.

4.7 Tail replica in triode at high VCM
--------------------------------------

vbt (about 0.32 V) lies below the replica's source plus its saturation
voltage once VCM reaches about 0.6 V, so at tt and 1.32 V the replica input
device had 50 mV across it and the tail ran 0.9% high. The replica's drain is
now lifted above vbt by an 80 kOhm rhigh resistor that carries a fixed Iref/2
sink, which keeps it saturated (0.13 V to 0.42 V over the corners). A
narrower replica was tried first and put the tail 5% high at 1.08 V.

4.8 GBW over temperature
------------------------

After the cascodes, the rppd alone left the input gm 2.3% high at -40 C and
2.2% low at 85 C. An rhigh share of 8% of R at code 8 (-2300 ppm/K) brings gm
to +0.9% and -1.1% and GBW in mode 11 to -0.56% and -0.53% at the two ends
(sweep corners, commit 8755ac8). ITEST itself moves -27.9% and +28.2% over the
same range. A constant-gm reference must deliver a current that rises
roughly with absolute temperature for the input gm to stay flat, so a 1:1
copy of it cannot also be flat. The tester reads ITEST only at 27 C, and the
flat figure that the specification needs is GBW. The ITEST temperature target
stands unmet in signoff/pending with this analysis.

4.9 Trim steps with scaled switches
-----------------------------------

Switches sized in step with their segments left 35 Ohm on the LSB switch, so
the ITEST steps alternated between 2.5% and 4.5%. Equal 128 um switches give
monotonic steps of 2.8% to 4.2%. Smaller switches sized for exact binary
weights were tried, but their on-resistance follows VDD and doubled the
supply drift of ITEST.

4.10 Bias current above its budget
----------------------------------

The bias draws 52.3 uA at tt (operating point, commit c30e129) against the
plan's 20 uA. The reference core takes 9.9 uA, the sink reference 6.2 uA,
and the six line branches run at about Iref each. The specification's power
row (0.8 mW in mode 11) and current ratio (0.55) still hold with it. Cutting
the two new Iref/2 branches to Iref/4 saved 2.4 uA but left 16 mV of mirror
saturation margin at ss_cold, so it was not kept.

4.11 Trim range at low sheet resistance
---------------------------------------

The trim procedure run on the model (``make trim_sweep``, commit 21ea0e8)
chooses a code from 0.85 to 1.20 of the PDK's typical rppd sheet resistance
on every process, and GBW in mode 11 then stays within 78.3 MHz to 83.3 MHz.
At 0.80 on tt and ff, ITEST at code 0 is already 3.3% to 5.1% above the
4.98 uA target, more than the one step that the procedure allows, so it stops
without a code. The trim was sized for the PDK's rppd corners of 0.90 and
1.10 and 5% of MOS effects, which it covers. A wider range needs a fifth
trim bit, or larger segments with a coarser step, and neither was made.

4.12 Cascode lines over the corners
-----------------------------------

The vbpc diode at 4 Iref and 1.5 um length left the sources 50 mV above
VDS,sat at -40 C and 105 mV at 85 C, so at ss_hot the high output pushed the
PMOS cascode 126 mV into triode. The diode now has the cascode's length
(0.5 um) and runs at 2 Iref, so VDD - fa follows the sources' VDS,sat over
temperature, and the vbnc branch also runs at 2 Iref with a long diode. The
shared blocks draw 102.1 uA and one unit 47.8 uA at tt, with I00/I11 of 0.507
to 0.519 over the five corners (supply bench, schematic, commit 0cc50b2).

4.13 Sink-reference margin against recovery
-------------------------------------------

The sink reference's zero trades its own margin against the settling of the
output CM after a mode change (section 2.11). With 50 kOhm in series with the
capacitor, the loops bench and the whole bench at ss_cold in mode 10 read:

.. list-table:: Sink-reference compensation
   :header-rows: 1

   * - Capacitor
     - Lowest margin (ff_cold, ff_hot)
     - Recovery at ss_cold
   * - 4 pF
     - 60.7 deg, 63.4 deg
     - 1.61 us
   * - 5 pF
     - 64.4 deg, 66.0 deg
     - 1.85 us
   * - 6.1 pF
     - 67.4 deg, 67.6 deg
     - 2.03 us
   * - 9.1 pF with 38 kOhm
     - 66.5 deg, 68.8 deg
     - 2.16 us

The 5 pF capacitor is used. On the schematic core its margin is 0.6 deg
short of the 65 deg design target at ff_cold, and with the core extracted
the loops bench reads 67.8 deg at worst (ff_hot, CI run of 50f30c3).

4.14 Current ratio over its budget at ff_cold
---------------------------------------------

Twice the shifter current in the CMFB's integrating path (xsl, and xrs with
it), meant to raise the margin of its level-shift loop, added 1.9 uA at tt
and put I00/I11 at 0.522 at ff_cold, over the 0.52 budget (supply bench,
schematic, commit e4bd89a). The shifters went back to their first size, and
the ratio read 0.519 (commit 04361e0). The level-shift loop keeps the 61.7
to 66.4 deg that the review measured (design review P7).

5. Benches
==========

5.1 Reset switches wired gate for source
----------------------------------------

The reset switches of the gain-of-2 network were written with the gate and
source pins exchanged, so the reset line drove the summing nodes through a
transistor gated by the output. During reset the inputs sat 90 mV below the
outputs, and at release they fell to 0 V, which turned off the input pair and
sent both outputs to the rail (whole bench at tt, gain 0 in every mode). The
pin order is now drain, gate, source, bulk, as the kit's subcircuit takes it.

5.2 Off units read as on at ff_hot
----------------------------------

The whole bench first took a tail below VCM - 0.15 V as conducting. At
ff_hot the tail of an off unit is pulled to VSS by the leakage of its own
tail device, so every off unit read as on and modes_ok fell to 0. A forced
unit is now judged by its distance from the always-on unit's tail: within
30 mV is on, beyond 80 mV is off, and anything between is a failure.

5.3 Swing bench run names and sign
----------------------------------

The swing bench named its output files after the held level, which ngspice
read as a variable name, and it expected the output at plus twice the loop
offset where the loop holds it at minus twice. Both were mended in the
bench; the circuit was not touched.

5.4 vcmfb probed at the wrong level
-----------------------------------

The whole bench first probed vcmfb inside karto_analog, where the net is a
pair of ports (vcmfb_out and vcmfb) joined only in the top level, and ngspice
stopped with "no such vector" (whole bench at tt). The probe now reads the
joined net in karto.

5.5 Tail probes on the extracted core
-------------------------------------

The whole bench was a plain deck that probed each unit's tail as xuN.tail,
a name that exists only in the schematic. On the extracted core, which is
flat and names the net xuN_tail, the run finished and the probe failed at
every corner but tt. The bench is now a command bench that reads the tail
names from the netlist it is given. On the extracted core at ff_hot the tail
of an off unit then sat 52 mV from the always-on unit's tail, inside the
80 mV gap of section 5.2, and every forced-unit check failed. An off unit is
now judged by its tail gate line, which its switch holds at VSS, and a forced
unit by its tail and by its gate line following vbt.

5.6 Transient operating point in the settle bench
-------------------------------------------------

With the cascode gate lines at 4 Iref, the settle bench at ss_cold stopped
with "Transient op started", which the project's log check takes as a void
run: the operating point at time zero had failed and ngspice had replaced it
with a transient one. The settle, trim and supply decks ramp VDD from 0 V,
so they now start from that stated state with uic, as the whole bench does.
The settle bench at ss_cold then read 58.6 ns (commit 01aff7f).

5.7 CI over 30 minutes with the model
-------------------------------------

With the model bench and its planted fault added, the CI run of commit
2e349fb took 33 min 45 s on 8 cores against 30 minutes (spec check 1,409 s,
faults 592 s). Every command bench starts with the tester's trim run, a
52 us transient whose 5 ns print step also capped the time step, so it took
about two minutes at each corner. The trim run now caps the step at 25 ns.
At tt the 16 readings moved by less than 0.1 ppm, and the trim run took
67 s instead of 130 s (model bench, commit 23ca2ad with the change).

5.8 Register image not found under a path with capitals
-------------------------------------------------------

The clean-clone ``make`` of CI failed in the whole bench with "karto_ctrl.vvp:
Unable to open input file", because ngspice lowercases the d_cosim model
line, and the temporary clone's path held capitals. The command benches now
reach the register image through a lowercase link in the temporary folder
when the project's path has capitals, and a clone under /tmp/KartoCheck ran
``make`` through (commit 1c8adb7). The deck benches take their path from the
sign-off tool and still need a lowercase project path.

5.9 Settle bench read its final value too early
-----------------------------------------------

The settle bench took its final value at the end of a record that stopped 1 us
after the step, and asked only that the last 10% of the record move by less
than a quarter of the band. At ff, 1.08 V, 85 C the differential output was
still about 0.3 mV from its settled value at 1 us, but it moved by only about
0.025 mV in that window, so the crossing read 69.56 ns (``make crossings`` on
commit 6515a16). The bench now records 6 us after the step, runs a rising and
a falling step, and reports the slower one. At ff_hot with the supply at 1.08
V it then read 197.7 ns for the rising step and 65.1 ns for the falling one,
with 0.102% and 0.099% of the step left 90 ns after it (``signoff sim
signoff/karto.toml settle --corner ff_hot --at vdd=1.08`` on commit ce2afe1).
The row settling_low_supply holds that crossing to the settling limit.

The longer records cost time. With the time step capped at 0.5 ns instead of
0.1 ns, the CI run of commit 11a4ade took 37 min 15 s against 30 minutes,
because each settle bench took about 10 minutes and signoff started the run at
1.08 V last, after every other bench (spec check 1,669 s). With the cap at 1
ns and the row first among the project's rows, the CI run of commit a551a1e
took 30 min 31 s (spec check 1,190 s), and the run at 1.08 V still ended last.
The bench now runs its two steps at once, one ngspice thread each, which takes
it at ff_hot with 1.08 V from 5.9 to 3.7 minutes with the same figures. In
scratch transients of the schematic core at tt (commit 8cce33e) the settling
time read 56.9 ns, 57.1 ns and 56.6 ns with caps of 0.1 ns, 0.5 ns and 2 ns.
The bench at ff_hot with the supply at 1.08 V read 71.06 ns with the 0.5 ns
cap (commit afe7214), and 70.89 ns and 70.24 ns with caps of 1 ns and 2 ns
(commit 11a4ade with the cap changed), and took 11.8, 5.9 and 4.0 minutes.

6. Drawn core
=============

6.1 Folding node shorted to VDD
-------------------------------

In the first unit cell the N-well tap above the source row was placed for two
M2 tracks while its zone held three, so the fb strips touched the VDD rail
(LVS of the unit test cell). The tap position is now computed from the number
of tracks in its zone.

6.2 Off-grid and undersized metal
---------------------------------

Metal3 columns centred on devices fell off the 5 nm grid, and one-via track
stubs in the switch lane broke the Metal2 minimum area of 0.144 um2 (DRC of
the unit test cell). Every rectangle is snapped to 5 nm, and tracks are drawn
at least 0.6 um long.

6.3 Buried layer spacing between units
--------------------------------------

The nBuLay of the N-well taps of two abutting units lay 0.52 um apart where
1.5 um is required (NBL.b). The taps now run the full unit width, so the
layers of neighbouring units merge.

6.4 Coupling between the outputs
--------------------------------

Adjacent M4 buses put 41.5 fF between OUTP and OUTN and 110 fF on each output
(first extraction of the whole core). Every femtofarad between the outputs
loads each side twice in differential mode. The buses were spaced 2.1 um apart
and 1.6 um from their neighbours, and the CMFB buses were cut to the length of
their columns, which left 5.2 fF of coupling and 50 to 52 fF on each output.
INP and INN were moved over their quad rows, and their coupling fell from
22.8 fF to 4.2 fF.

6.5 Folding node balance
------------------------

A VDD shield track between fa and fb added about 5 fF to each folding node,
and fb was 2 fF heavier than fa because it ran beside the dummies' VSS track
under the quad. The shield became an empty track (fa to fb coupling 1.1 fF),
and the VSS track moved one lane away, which left the two nodes 0.6 fF apart
at about 15 fF of wiring each.

6.6 Switch columns and resistor landings
----------------------------------------

The PMOS transmission-gate slices of the switches were offset by the width of
the parking devices, so their columns collided, and the rotated rppd
terminals of the CMFB broke the Via1 enclosure and Via2 spacing against the
tail tracks. The offset now counts only the inverters, and the resistors sit
above the tracks with a longer stub on the second terminal.

6.7 N-well tie out of reach
---------------------------

With the folding sources in two rows, the PMOS cascodes sat more than 20 um
from an N-well tie (LU.a in DRC). An N-well tap strip now runs along the
bottom of the well.

6.8 Unequal output and folding node loads
-----------------------------------------

After the unit was resized, the redrawn core first ran OUTN beside the
CMFB's VDD column and put the PMOS cascode tracks of the two sides in
unequal lanes, so the two outputs and the two folding nodes carried unequal
wiring. The cascode tracks now sit in mirrored lanes and the OUTN side has
the lower VSS column. The extraction reads 19.1 and 17.7 fF on the folding
nodes, 61.2 and 59.8 fF on OUTP and OUTN, and 5.1 fF between the outputs.


6.9 Core over its area bound
----------------------------

After the folding sources, fixed sinks and CMFB grew to 6,490 um2 of devices
for gain at ss_hot and for offset, the redrawn core read 21,627 um2 against
its bound of 20,000 um2. The CMFB stood in four rows across the full width of
the core, with its two rppd and the MIM capacitor beside them, and much of
that band was empty. The CMFB now stands in two tiers (tails and output row
on one shared tap, sensing row and loads above), and the units' edge strips
were cut from 10.8 um to 10.0 um. The core reads 19,303 um2, and the ac and
whole benches at tt read as before (GBW in mode 11 80.59 MHz, CM error 6.0 to
6.3 mV, commit a5c34da). The CMFB's inner nodes carry 8 fF to 13 fF more
wire than before.


6.10 Core over its area bound with the PI CMFB
----------------------------------------------

The first drawing of the new unit tail, the pdsw load slices and the PI CMFB
read 25,251 um2 (176.8 by 142.8 um) against the 20,000 um2 row, with LVS
clean. The CMFB took four device rows and a resistor band, 46.7 um in all,
with lanes of 11 to 13 tracks, and the unit's input quad and PMOS cascode rows
were half empty. The MIM capacitors were already over the units, where
Metal5 is free. The input quad now shares one row with the PMOS cascodes
(BAAB between the cascode halves), the CMFB's columns join only the tracks
they stand over with Metal4 buses for the rest, the pair resistors sit at
the ends of the pair and load rows, and the switch band shares one lane for
its short tracks. The core then read 19,455 um2, 19,703 um2 after the CMFB
revision of section 2.8 and 19,883 um2 with the output lines of section 6.13
(``signoff run signoff/karto_core.toml``, commit 8c29093).

6.11 Rows past the core edge
----------------------------

Each wider device pushed a row past the core's width. The 32u/4u tail no
longer fitted its row, so short end dummies were used and the CM drives moved
to the ends of the sink and cascode rows. With the CMFB's shifter sinks at
four fingers, the lower tail row ran past the edge, and LVS found two more
devices than the schematic, with their drains on nets of their own. The
shifter sink is now split over the two tail rows, and the windup clamp moved
to the pair row, whose nets it already uses.

6.12 Landings and labels
------------------------

The rhigh terminals had too little Metal1 around Via1 (V1.c1), and each
landing now has a 0.4 um pad. The vcmfb_out label sat on a column that no
longer reached the load track, which split the net in LVS, and it now sits on
the column over that track. The bottom-plate tab of xrc missed the plate, and
xcq and xrc were moved so that each tab lands on the unit's VDD column. The
xci bottom plate now drops on Metal5 to a qr column of its own in the CMFB.

6.13 GBW lost to output wiring
------------------------------

With the CMFB spread under the whole row, the extracted core read GBW in
mode 11 of 72.6 MHz at tt against 79.4 MHz on the schematic, and GBW in mode
00 of 18.9 MHz against 20.6 MHz, with the same operating point (ac bench,
commit c032a76). Each output carried 90 fF to 104 fF of wiring against the
1 pF load, from Metal4 output buses across the units and long runs to the
CMFB's sensing gates beside its inner nodes (9.5 fF from OUTN to pd, 7 fF to
qr, 6.5 fF to gr) and to each other (9.4 fF). Each unit's output columns now
drop on Metal3 into two output lines of the CMFB, 5.6 um apart, and the
sensing gates of both pairs sit in the middle of their rows. The wiring fell
to 63 fF and 67 fF, the coupling between the outputs to 1.7 fF and to every
CMFB node but qr to 1 fF or less, and GBW in mode 11 rose to 74.7 MHz at tt,
5.9% below the schematic (commit 8c29093). About 35 fF of each output is the
units' own drains, strips and columns, so a smaller loss needs the unit's
output tracks re-drawn. The xci plate lies over one unit's output columns,
which leaves about 3 fF from each output to qr. At ss_hot GBW in mode 11
reads 72.6 MHz, 0.9% above the window's floor against the design margin of
1%, and the margin stands in the pending list. The schematic lost GBW too,
from 84.3 MHz at tt in the landed design to 79.4 MHz, because the sensing
gates of the two DDAs load each output with about 110 fF of gate (xq1 85 fF
and xp1 25 fF at ff_hot, operating point of the schematic at commit
e4bd89a), which their degeneration bootstraps only in part. The trim target
was not moved, because re-centring the window would take the shared current
past its 110 uA budget.

7. Model
========

7.1 CM loop without DC gain
---------------------------

The first model tied both parts of its CM loop, the CMFB's transconductance
and the output stage's own CM conductance, to VCM. The loop read from VCM to
the outputs was then exactly 1 at DC, so its loop gain had no finite DC value
and the cm_gain parameter did nothing (test_model read 728 against 25). The
output stage's own CM conductance now pulls towards mid-supply, as an open
CM loop would leave the outputs, so the loop reads cm_gain at DC and crosses
over at cm_ugf with 1 pF on each output.
