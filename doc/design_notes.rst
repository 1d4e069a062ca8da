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
