.. -----------------------------------------------------------------------------
.. datasheet.rst    KARTO datasheet
.. -----------------------------------------------------------------------------

=====================================================
KARTO power-scalable fully differential OTA, SG13G2
=====================================================

1. Description
==============

KARTO is a fully differential baseband OTA for IHP SG13G2 at 1.2 V whose
unity-gain frequency is set by two mode bits. Four identical NMOS-input
folded-cascode units are placed in parallel. Unit 1 is always on, MODE0 adds
unit 2 and MODE1 adds units 3 and 4, so the unity-gain frequency steps from
20 MHz to 80 MHz with 1 pF on each output while the DC gain stays within
0.9 dB. The units share one common-mode feedback amplifier (CMFB) and one
beta-multiplier bias with a 4-bit trim. The CMFB is a PI loop: a fast
differential-difference amplifier sets the CM crossover between 0.9 MHz and 2.5 MHz,
and a slow integrating one removes the static CM error that mismatch and the
parked units' leakage leave. Each unit that is on adds its own slice of load
to the CMFB output line, so the CM crossover stays put over the modes. An off unit has its bias and CMFB
lines cut by transmission gates, its NMOS gates held at VSS and its PMOS gates
at VDD.

A six-bit serial test register forces single units on and routes the bias
lines, the CMFB line and a copy of the reference current to the ATEST pin.
The tester reads that current at 27 C and 1.2 V and sets the trim code, which
is then held over supply and temperature.

Every analog block is SPICE on the PDK's sg13_lv devices, rppd resistors and
cmim capacitors. The register is SystemVerilog. The core (units, switches and
CMFB) is drawn, while the bias and the mux are simulated as schematics with
junction areas and estimated wire loads. The blocks are connected as shown
below.

::

               INP INN                                   OUTP OUTN
                  |                                          ^
                  v                                          |
      +------------------------- karto_core -----------------+------+
      | unit 1 (always on)                                          |
      | pdsw - unit 2      (EN2)                                    |
      | pdsw - unit 3      (EN3)        karto_cmfb <- OUTP OUTN VCM |
      | pdsw - unit 4      (EN4)            | vcmfb_out             |
      +------^------------------------------+-----------------------+
             | vbt vbn vbp vbpc vbnc        +--> vcmfb (to the sinks)
      +------+------+ ITEST  +-----------+
      | karto_bias  +------->| karto_mux +--> ATEST
      +------^------+        +-----^-----+
        TRIM3..0                   | SEL1..7
                             +-----+------+
      RST_N SCLK SDI SLE --->| karto_ctrl +--> EN2 EN3 EN4
      MODE0 MODE1 ---------->+------------+

2. Pins
=======

The pins of the top level (circuits/karto.sp) are listed in the following
table.

============  =========  =======================================================
Pin           Type       Function
============  =========  =======================================================
VDD           supply     1.08 V to 1.32 V
VSS           supply     ground
INP, INN      input      differential input
OUTP, OUTN    output     differential output, 1 pF load each
VCM           input      output common-mode reference, VDD/2
MODE0         input      adds unit 2 (EN2)
MODE1         input      adds units 3 and 4 (EN3, EN4)
TRIM0..TRIM3  input      bias trim code, TRIM3 is the MSB, code 8 is nominal
RST_N         input      register reset, asynchronous, active low
SCLK          input      register shift clock, rising edge
SDI           input      register serial data, MSB first
SLE           input      register load strobe, rising edge
ATEST         analog     test pin, high impedance unless a channel is selected
============  =========  =======================================================

3. Modes
========

With test_en clear, the mode pins set the units that are on. The modes are
listed in the following table with their unity-gain frequency and supply
current at tt (extracted core, CI run of commit e75650d, see section 4.1).

=====  =====  ==========  ==========  ====================
MODE1  MODE0  Units on    GBW (MHz)   Supply current (uA)
=====  =====  ==========  ==========  ====================
0      0      1           19.52       150.2
0      1      1, 2        38.51       198.0
1      0      1, 3, 4     56.92       245.8
1      1      1 to 4      74.74       293.6
=====  =====  ==========  ==========  ====================

Over the five corners GBW ranges from 19.06 MHz to 20.45 MHz in mode 00 and
from 72.62 MHz to 78.41 MHz in mode 11, and the supply current in mode 11
from 189.9 uA to 408.5 uA. The open-loop response in the four modes is shown
below.

.. figure:: plots/open_loop.png

   Open-loop gain and phase in the four modes at tt, extracted core

A mode can be changed during operation. With the gain loop held in reset, the
output common mode settles more slowly than the differential loop after a
mode change, and at tt, ss_cold, ff_hot and ff_cold it does not stay within
5 mV of its settled value from 2 us after the change on.

4. Electrical characteristics
=============================

4.1 Conditions and runs
-----------------------

The five corners are listed in the following table (signoff/karto.limits.toml).
The trim code is the one that the trim procedure of section 8 chooses on each
process at 27 C and 1.2 V, and it is held at the corner's supply and
temperature.

=======  =======  ========  ================  ========  =========
Corner   Process  VDD (V)   Temperature (C)   Passives  Trim code
=======  =======  ========  ================  ========  =========
tt       tt       1.20      27                typical   8
ss_cold  ss       1.08      -40               wcs       12
ff_hot   ff       1.32      85                bcs       4
ss_hot   ss       1.08      85                wcs       12
ff_cold  ff       1.32      -40               bcs       4
=======  =======  ========  ================  ========  =========

Every bench loads each output with a fixed 1 pF capacitor and drives the
inputs and pins through a source resistance. The ac, settle, supply, swing
and loops benches set the trim code through the tester's procedure, while the
whole, start-up and offset benches hold the nominal code 8. The figures come
from the runs in the following table. The commits between 04361e0 and e75650d
change only the layout, the records and the documents, so the schematic
column simulates the same circuits as the other two.

==========  ===========================  ==========================================================  =======
Column      Netlist                      Command                                                     Commit
==========  ===========================  ==========================================================  =======
Schematic   core, bias and mux           ``signoff sim signoff/karto.toml ac supply --corner         04361e0
            as schematics                tt,ss_cold,ff_hot,ss_hot,ff_cold --schematic -j 3 --out
                                         /tmp/runs/sheet/schematic``
Extracted   core extracted from the      ``signoff run signoff/karto.toml`` in CI                    e75650d
            drawn layout by Magic,
            bias and mux as schematics
Model       Verilog-A model, parameters  the model bench (``signoff sim signoff/karto.toml model``)  e75650d
            from the extracted core and  at the five corners, in the same CI run
            the schematic bias
==========  ===========================  ==========================================================  =======

The schematic runs cover the ac and supply benches. The whole, loops, swing,
offset and settle benches were run on the extracted core only, and the
start-up bench simulates the bias alone, which is not drawn. Sections 4.4 and
9.2 come from later runs, which they name, on the present circuits. Between
those runs and the ones above, the circuits differ only in the CMFB's
cascode-level follower (design notes, section 2.13). The model column holds
the Verilog-A model in the ac bench's open-loop testbench, with the parameters
that the model bench took at the same corner (section 4.8). The model has no
figure for settling, headroom or the whole circuit. The specification's rows
are judged on the extracted column.

4.2 Bandwidth
-------------

The unity-gain frequency in mode 00 must be at least 17 MHz (gbw_mode00). The
figures are listed in the following table (ac bench).

=======  ===============  ===============  ===========
Corner   Schematic (MHz)  Extracted (MHz)  Model (MHz)
=======  ===============  ===============  ===========
tt       20.61            19.52            19.42
ss_cold  20.46            19.37            19.27
ff_hot   20.87            19.78            19.69
ss_hot   20.13            19.06            18.96
ff_cold  21.59            20.45            20.36
=======  ===============  ===============  ===========

The unity-gain frequency in mode 11 must lie within 10% of 80 MHz, from 72 MHz
to 88 MHz (gbw_mode11). The figures are listed in the following table (ac
bench). The extracted core reads about 6% below the schematic, because each
output carries about 65 fF of wiring, and its lowest figure, 72.62 MHz at
ss_hot, lies 0.86% above the window's floor against the design margin of 1%
(section 4.9).

=======  ===============  ===============  ===========
Corner   Schematic (MHz)  Extracted (MHz)  Model (MHz)
=======  ===============  ===============  ===========
tt       79.41            74.74            74.83
ss_cold  78.77            74.09            73.82
ff_hot   80.52            75.82            76.13
ss_hot   77.22            72.62            73.28
ff_cold  83.28            78.41            78.03
=======  ===============  ===============  ===========

The ratio of GBW in mode 11 to GBW in mode 00 is a stretch row with a limit of
at least 3.6 (gbw_ratio). The figures are listed in the following table (ac
bench).

=======  =========  =========  =====
Corner   Schematic  Extracted  Model
=======  =========  =========  =====
tt       3.854      3.830      3.854
ss_cold  3.850      3.825      3.830
ff_hot   3.857      3.833      3.868
ss_hot   3.835      3.809      3.865
ff_cold  3.858      3.834      3.833
=======  =========  =========  =====

4.3 Gain and stability
----------------------

The lowest differential DC gain over the four modes must be at least 50 dB
(dc_gain). The figures are listed in the following table (ac bench).

=======  ==============  ==============  ==========
Corner   Schematic (dB)  Extracted (dB)  Model (dB)
=======  ==============  ==============  ==========
tt       56.46           56.49           56.49
ss_cold  58.94           58.96           58.96
ff_hot   54.33           54.35           54.35
ss_hot   52.71           52.73           52.73
ff_cold  60.17           60.21           60.21
=======  ==============  ==============  ==========

The DC gains of the four modes must lie within 3 dB of each other
(dc_gain_spread). The spread is listed in the following table (ac bench).
The model's output conductance scales with the number of units as its
transconductance does, so its gain is the same in every mode.

=======  ==============  ==============  ==========
Corner   Schematic (dB)  Extracted (dB)  Model (dB)
=======  ==============  ==============  ==========
tt       0.058           0.057           0.000
ss_cold  0.002           0.003           0.000
ff_hot   0.833           0.838           0.000
ss_hot   0.156           0.153           0.000
ff_cold  0.025           0.020           0.000
=======  ==============  ==============  ==========

The lowest phase margin of the differential loop over the four modes must be
at least 60 degrees (phase_margin). The figures are listed in the following
table (ac bench). The margin is lowest in mode 11.

=======  ===============  ===============  ===========
Corner   Schematic (deg)  Extracted (deg)  Model (deg)
=======  ===============  ===============  ===========
tt       74.3             73.8             74.0
ss_cold  73.1             72.5             72.7
ff_hot   75.2             74.6             74.8
ss_hot   75.2             74.7             74.7
ff_cold  73.0             72.5             72.9
=======  ===============  ===============  ===========

The lowest phase margin of the common-mode loop over the four modes must also
be at least 60 degrees (phase_margin_cm). The figures are listed in the
following table (ac bench).

=======  ===============  ===============
Corner   Schematic (deg)  Extracted (deg)
=======  ===============  ===============
tt       76.4             74.9
ss_cold  77.7             76.5
ff_hot   73.9             71.7
ss_hot   77.3             76.1
ff_cold  75.1             72.9
=======  ===============  ===============

The sink-reference loop in the bias is also a feedback amplifier and is
held to the same 60 degrees in modes 00 and 11 (phase_margin_sinkref, a row
of the project). Its lowest margin is listed in the following table (loops
bench, extracted core, CI run).

=======  ===============
Corner   Extracted (deg)
=======  ===============
tt       69.2
ss_cold  70.9
ff_hot   67.8
ss_hot   69.8
ff_cold  67.8
=======  ===============

The output stacks are designed for 50 mV of VDS - VDS,sat at each device with
the outputs at VCM +- 0.2 V. This margin is not met at any corner, and it is
negative at ss_hot, where the cascodes at both outputs run in triode. At 1.08 V and 85 C the PDK's VDS,sat near 0.13 V leaves no room
for 50 mV on two devices. The smallest margin is listed in the following
table (ac bench).

=======  ==============  ==============
Corner   Schematic (mV)  Extracted (mV)
=======  ==============  ==============
tt       31.7            31.7
ss_cold  25.0            25.0
ff_hot   35.5            36.1
ss_hot   -82.5           -81.9
ff_cold  23.9            23.9
=======  ==============  ==============

4.4 Settling
------------

In a capacitive gain-of-2 loop (0.4 pF input, 0.2 pF feedback, reset before
the step) a 0.2 V input step must settle to 0.1% within 90 ns in mode 11
(settling). The bench runs a rising and a falling step, each after its own
power-up, and reads the settling time against the output's value 6 us after
the step, when the output common mode has stopped moving. The settling times
are listed in the following table (settle bench, extracted core, CI run of
commit b9e3558). The last row is the ff_hot corner with its supply at 1.08 V,
which the settling_low_supply row holds to the same limit.

===============  ===========  ============
Corner           Rising (ns)  Falling (ns)
===============  ===========  ============
tt               64.3         60.8
ss_cold          62.9         59.3
ff_hot           63.1         62.7
ss_hot           72.9         73.8
ff_cold          63.2         56.7
ff_hot, 1.08 V   69.9         70.9
===============  ===========  ============

.. figure:: plots/step_mode11.png

   Rising gain-of-2 step in mode 11 at tt, extracted core

4.5 Supply
----------

The supply current in mode 11 is listed in the following table (supply
bench).

=======  ==============  ==============  ==========
Corner   Schematic (uA)  Extracted (uA)  Model (uA)
=======  ==============  ==============  ==========
tt       293.2           293.6           293.7
ss_cold  189.0           189.9           189.9
ff_hot   409.0           408.5           408.5
ss_hot   381.5           382.5           382.5
ff_cold  214.0           213.8           213.8
=======  ==============  ==============  ==========

The power in mode 11 must be at most 0.8 mW at tt (power_mode11). It is
0.352 mW at tt on the extracted core and 0.539 mW at ff_hot, the highest of
the five corners. At tt the shared blocks (bias, sink reference and CMFB)
draw 102.4 uA and one unit 47.8 uA. The supply current in mode 00 must be at most 55% of that in
mode 11 (current_ratio). The ratio is listed in the following table (supply
bench).

=======  =========  =========  =====
Corner   Schematic  Extracted  Model
=======  =========  =========  =====
tt       0.511      0.512      0.511
ss_cold  0.506      0.507      0.508
ff_hot   0.514      0.514      0.513
ss_hot   0.507      0.507      0.507
ff_cold  0.519      0.519      0.519
=======  =========  =========  =====

4.6 Whole circuit
-----------------

The whole bench powers the chip up, runs each mode in the gain-of-2 loop,
forces each unit on through the register and reads each voltage channel on
ATEST. A mode counts when the closed-loop gain is within 3% of 2, the output
common mode is within 10 mV of VCM, and the output common mode stays within
5 mV of its level at the loop's release, 2.5 us after the mode change, from
2 us on. The bench holds code 8 at all corners. With the code that the trim
procedure chooses on ss (12), the CM error in mode 00 at ss_hot passes
10 mV. The main row asks for all four modes at each corner (main, and
main_typical at tt). The figures are listed in the following table
(extracted core, CI run of commit e75650d).

=======  ========  ================  =============  ==============
Corner   Modes ok  Closed-loop gain  CM error (mV)  Recovery (us)
=======  ========  ================  =============  ==============
tt       4         1.983 to 1.986    0.4 to 1.6     1.33
ss_cold  4         1.989 to 1.990    0.9 to 7.4     1.80
ff_hot   4         1.975 to 1.980    0.5 to 1.9     1.55
ss_hot   4         1.964 to 1.967    1.5 to 9.1     1.51
ff_cold  4         1.987 to 1.989    1.6 to 2.7     1.11
=======  ========  ================  =============  ==============

The largest CM errors are read in mode 00 at ss_cold and ss_hot, the first
mode after power-up. At ss_hot the outputs 0.4 V apart push the stacks into
triode, which moves the output CM by about 9 mV before the integrating path
of the CMFB takes it back, and at ss_cold the integrating path is still
removing the charge that the power-up left on it.

4.7 Start-up, offset and swing
------------------------------

The bias must come within 5% of its final reference current within 20 us of
VDD reaching 90% (startup), in the slowest of a 1 us ramp, a 100 us ramp and a
run from the parked state. The bias is not drawn, so its figures are
schematic. They are listed in the following table (startup bench, CI run of
commit e75650d).

=======  ======================  ==================
Corner   Reference current (uA)  Start-up time (us)
=======  ======================  ==================
tt       4.934                   0.221
ss_cold  3.056                   0.325
ff_hot   7.419                   0.204
ss_hot   5.478                   0.157
ff_cold  4.187                   0.234
=======  ======================  ==================

The gain drop at 0.8 Vpp differential in mode 11 is a stretch row of the
specification at ss_cold and a row of the project at every corner
(swing_corners). Its figures and the shift of the output CM are listed in
the following table (swing bench, extracted core, CI run of commit e75650d).

=======  ===============  ==============
Corner   Gain drop (dB)   CM shift (mV)
=======  ===============  ==============
tt       1.88             0.83
ss_cold  1.52             1.74
ff_hot   2.70             1.77
ss_hot   18.38            2.42
ff_cold  0.84             3.90
=======  ===============  ==============

At ss_hot, 1.08 V and 85 C, both cascodes sit in triode with the outputs
0.2 V from VCM, and the row is missed (section 4.9). The offset and the output
CM under mismatch are listed in the following table (offset bench, 100
samples at tt, CI run of commit e75650d).

======================================  =============  ==================
Figure                                  Limit          Value
======================================  =============  ==================
Input offset, sigma                     3 mV           2.62 mV
Output CM, every sample                 +-10 mV        -3.14 mV to
                                                       +2.57 mV
======================================  =============  ==================

The offset is not trimmed. The 200 samples of section 9 give an offset sigma
of 2.44 mV.

4.8 Model agreement
-------------------

The behavioural model (models/karto_ota.va) takes its parameters from block
runs at each corner: the trim, then unit 1 alone in mode 00 at the trimmed
code and four codes away (transconductance with the outputs at AC ground,
folding pole, output admittance of the core with the 1 pF bench load taken
off), the supply current in each mode, the trim resistor at code 0 and the
CM loop's DC gain and crossover. It then runs in the ac bench's testbench,
and its GBW must lie within 10% of the transistors' in every mode
(model_gbw). The model bench's figures are listed in the following table
(``signoff sim signoff/karto.toml model`` at each corner, CI run of commit
e75650d, extracted core).

=======  ====  =====================  ==========================  ==================
Corner   Code  Largest GBW error (%)  Mode of the largest error   ITEST error (%)
=======  ====  =====================  ==========================  ==================
tt       8     0.51                   00                          0.37
ss_cold  12    0.51                   00                          0.30
ff_hot   4     0.49                   00                          0.40
ss_hot   12    0.91                   11                          0.30
ff_cold  4     0.49                   11                          0.40
=======  ====  =====================  ==========================  ==================

The ITEST error is the largest difference between the model's ITEST and the
tester's reading on the transistors over the 16 codes. The model reads GBW
in mode 00 about 0.5% low at every corner. The planted fault that wires unit
2 to EN3 is caught by the model_gbw row in the faults check of the same run.

4.9 Unmet figures
-----------------

The figures that miss a limit or a design margin are listed in the following
table. Each stands in signoff/pending with its cause.

==========================  ====================================  ===========  ==============================
Item                        Figure                                Limit        Run
==========================  ====================================  ===========  ==============================
Output stack headroom       -81.9 mV (ss_hot) to 36.1 mV          50 mV        ac bench, CI run of e75650d
                            (ff_hot)
Gain drop at 0.8 Vpp        18.38 dB at ss_hot, 2.70 dB or less   3 dB         swing bench, CI run of e75650d
                            elsewhere
GBW11 margin to the window  0.86% above 72 MHz at ss_hot          1%           ac bench, CI run of e75650d
Offset, design target       sigma 2.44 mV over 200 samples        2.4 mV       ``make mismatch``, commit
                                                                               6515a16
Integrating path's own      sigma 1.29 mV of output CM            1 mV         design review, P1
offset
==========================  ====================================  ===========  ==============================

5. Test register
================

The register holds six bits. They are shifted in on rising SCLK edges with the
MSB first and copied to the active register on the rising edge of SLE, and
RST_N clears both (rtl/karto_ctrl.sv). The fields are listed in the following
table.

=====  =======  ===============================================================
Bits   Name     Function
=====  =======  ===============================================================
[5]    test_en  0 gives normal operation from MODE0 and MODE1
[4:3]  unit     with test_en, 0 keeps unit 1 alone, 1 to 3 add unit 2, 3 or 4
[2:0]  channel  with test_en, 0 leaves ATEST open, 1 to 7 select a channel
=====  =======  ===============================================================

With test_en set the mode pins are ignored. The channels are listed in the
following table. Each voltage channel reaches ATEST through about 200 kOhm of
rppd, so it must be read with a high-impedance meter, and 2 pF on ATEST
settles in about 2 us. The largest error on ATEST is the largest difference
from the node over the five corners (whole bench, extracted core, CI run of
commit e75650d).

=======  ======  ========  =========================  ==========================
Channel  Node    Kind      Function                   Largest error on ATEST
=======  ======  ========  =========================  ==========================
1        vbn     voltage   sink gate line             2.0 mV
2        vbp     voltage   PMOS source gate line      2.8 mV
3        vbpc    voltage   PMOS cascode gate line     1.1 mV
4        vbnc    voltage   NMOS cascode gate line     3.2 mV
5        vcmfb   voltage   CMFB output                1.3 mV
6        ITEST   current   copy of the reference      section 8
7        vbt     voltage   tail gate line             1.1 mV
=======  ======  ========  =========================  ==========================

The register is timed with a 20 ns period on SCLK and SLE at the OpenROAD
flow's slow and fast corners with a 5% derate. SDI is launched on the falling
SCLK edge, and SLE must pulse with SCLK stopped. The routed register has a
setup slack of 9.97 ns and a hold slack of 0.12 ns with no DRC violation (flow
bench, CI run of commit e75650d). The benches shift at a 50 ns period.

6. Power-up
===========

RST_N must be held low while VDD ramps and released only when VDD is within
its range. The register has no power-on reset, and one that wakes with
test_en set ignores the mode pins and can put a bias line on a grounded
ATEST. The whole bench ramps VDD in 1 us and releases RST_N at 3 us.

The bias has a start-up circuit. Its reference current settles within
0.363 us of VDD reaching 90% at the slowest corner (ss_cold), against 20 us
(section 4.7). The mode pins act while RST_N is low, because the cleared
register has test_en clear.

7. Load condition
=================

The figures of this datasheet hold for the benches' load, which is a fixed
1 pF capacitor on each output. GBW scales about inversely with the total
capacitance on each output, which includes about 0.1 pF from the core itself.
An on-chip cmim load adds a tolerance of +-10%, and the trim cannot
compensate it, because the trim sets the bias current and does not see the
load.

An estimate of GBW in mode 11 with a 0.9 pF and a 1.1 pF load is listed in
the following table. It scales the extracted figures of section 4.2 (CI run
of commit e75650d) by 1.1 pF over the new total (1.0 pF or 1.2 pF) and was
not simulated.

=======  ========================  ===================  ===================
Corner   1.0 pF, extracted (MHz)   0.9 pF, estimate     1.1 pF, estimate
=======  ========================  ===================  ===================
tt       74.74                     82.21                68.51
ss_cold  74.09                     81.50                67.92
ff_hot   75.82                     83.40                69.50
ss_hot   72.62                     79.88                66.57
ff_cold  78.41                     86.25                71.88
=======  ========================  ===================  ===================

By this estimate GBW in mode 11 stays within 72 MHz to 88 MHz with 0.9 pF and
falls below 72 MHz with 1.1 pF at every corner. GBW in mode 00 stays above
its 17 MHz, at 17.5 MHz or more with 1.1 pF.

8. Trim procedure
=================

The trim is set once, at 27 C and 1.2 V. It reads the copy of the reference
current (ITEST) on ATEST at each of the 16 codes and keeps the code whose
current is nearest the target. The tester's steps are:

1. Hold RST_N low while VDD ramps to 1.2 V, with MODE0 and MODE1 low, VCM at
   0.6 V and both inputs at VCM.
2. Release RST_N, shift in the word 100110 (test_en set, unit 0, channel 6)
   and pulse SLE. ITEST is then routed to ATEST.
3. Hold ATEST at 0.6 V with a current meter.
4. Apply the codes 0 to 15 on TRIM3..TRIM0 in turn. After each code wait
   3 us and average the current over the last 0.5 us of the wait.
5. Keep the code whose current is nearest 4.98 uA (TRIM_TARGET_A in
   karto/bench.py). The current is expected to rise by about 3% per code
   (TRIM_STEP).
6. Hold that code on the TRIM pins and clear the register (RST_N low or the
   word 000000) before normal operation.

The code is chosen by select_trim in karto/measure.py, which the ac, settle,
supply, swing and loops benches run at each corner before they measure. The
procedure must fail, and give no code, in each case listed in the following
table.

=====================================================  ==========================================
Case                                                   Likely cause
=====================================================  ==========================================
A code is missing, repeated or outside 0 to 15, or     incomplete tester sequence
the counts of codes and currents differ
A code is not an integer, or a current is not a        tester or file fault
finite number
A current is zero or negative                          ATEST open, channel 6 not selected
Two neighbouring codes differ by less than 1.5%,       TRIM pin stuck or open, wrong channel
half the expected step
The current does not rise or fall steadily with the    TRIM bits swapped or shorted
code
The target lies more than one step outside the range   bias far off, wrong pin voltage or
read, above 1.03 times the highest current or below    temperature
0.97 times the lowest
=====================================================  ==========================================

The target itself must be a positive number and the expected step a fraction
between 0 and 1, otherwise the procedure also fails.

The codes chosen on each process are listed in the following table. The
currents were read in the trim runs of the ac bench (extracted core, CI run
of commit e75650d). The ss corners share one trim and the ff corners another,
because the trim runs at 27 C and 1.2 V.

=======  ====  ======================  ===================  ============
Process  Code  ITEST at the code (uA)  ITEST, codes 0 to    Step per
                                       15 (uA)              code (%)
=======  ====  ======================  ===================  ============
tt       8     4.934                   3.852 to 6.437       2.8 to 4.2
ss       12    4.931                   3.350 to 5.546       2.7 to 4.1
ff       4     5.052                   4.486 to 7.589       2.8 to 4.4
=======  ====  ======================  ===================  ============

.. figure:: plots/trim_code.png

   ITEST and GBW in mode 11 against the trim code at tt, extracted core

The code is then held over supply and temperature (doc/sweeps.rst, ``make
sweeps`` on commit 6515a16, extracted core). From 1.08 V to 1.32 V at 27 C on
tt, ITEST moves by at most 0.11% and GBW in mode 11 by at most 0.56%, within
the design budget of 1%. From -40 C to 85 C at 1.2 V, with the code chosen at
27 C on each process, GBW in mode 11 moves by at most 1.64% on tt and 1.73%
on the slow and fast corners, within its budget of 2%. ITEST moves by -27.9%
and +28.2% on tt. The beta multiplier holds gm and so GBW, and its current follows
temperature to do so, so the temperature share of the GBW window applies to
GBW with the code held, not to ITEST. The ITEST target holds at 27 C alone,
and the trim must be read at 27 C.

8.1 Trim sweep on the model
---------------------------

The procedure was run on the model with the rppd sheet resistance of the
trim resistor from 0.80 to 1.20 of the PDK's typical value, on the model of
each corner (doc/trim_sweep.rst, ``make trim_sweep`` on commit ab06927,
parameters from the extracted core). At each point the model's ITEST was
read at the 16 codes at 27 C and 1.2 V, select_trim chose the code, and GBW in
mode 11 was read with it at the corner's supply and temperature. The codes
and GBW are listed in the following table for three sheet resistances.

=======  ============  ============  ============  =============================
Corner   0.85          1.00          1.20          GBW11 over the points trimmed
=======  ============  ============  ============  =============================
tt       2, 75.8 MHz   8, 74.8 MHz   15, 76.2 MHz  74.8 to 76.2 MHz
ss_cold  2, 73.9 MHz   9, 74.5 MHz   15, 74.1 MHz  73.8 to 74.9 MHz
ff_hot   1, 75.3 MHz   8, 75.8 MHz   14, 75.1 MHz  75.0 to 76.2 MHz
ss_hot   2, 73.3 MHz   9, 74.0 MHz   15, 73.6 MHz  73.3 to 74.4 MHz
ff_cold  1, 77.2 MHz   8, 77.7 MHz   14, 77.0 MHz  76.9 to 78.1 MHz
=======  ============  ============  ============  =============================

Where a code was chosen, GBW in mode 11 stayed within 73.3 MHz to 78.1 MHz.
The procedure failed at 0.80 on tt, ff_hot and ff_cold, where the current at
code 0 is already above the target by more than the one step that
select_trim allows. The PDK's own rppd corners are 0.90 and 1.10, and the
trim covers 0.85 to 1.20 on every process. The ss corners reach code 15 at
1.20, with no margin left above.

9. Mismatch and crossings
=========================

9.1 Mismatch
------------

The offset and the output CM error were run with 200 mismatch samples at tt,
and GBW in mode 11 after trim with the first 50 of them, each running its own
trim search, with the sign-off tool's fixed seeds (doc/mismatch.rst, ``make
mismatch`` on commit 6515a16, extracted core). The statistics are listed in
the following table.

===============  ====  =======  =======  =====  ==================
Figure           Unit  Samples  Mean     Sigma  Range
===============  ====  =======  =======  =====  ==================
Input offset     mV    200      -0.21    2.44   -6.41 to +6.60
Output CM error  mV    200      -0.16    1.17   -3.26 to +3.21
GBW in mode 11   MHz   50       75.13    0.73   73.57 to 76.92
===============  ====  =======  =======  =====  ==================

The offset sigma meets the specification's 3 mV and lies 0.04 mV above the
2.4 mV design target. Every sample holds its output CM within 10 mV, because
the integrating path of the CMFB removes what the sink reference's copy and
the units' own mismatch leave. GBW in mode 11 stays in its window in every
sample.

9.2 Crossings
-------------

The ac, settle and whole benches were run once at the crossings of process,
supply, temperature and passives that the specification's ranges allow, with
the trim chosen at 27 C and 1.2 V on each process (doc/crossings.rst, ``make
crossings`` on commit afe7214, extracted core). The figures are listed in the
following table.

======================  ===========  =========  ========  =============  ===========  ========  ===========
Crossing                GBW11 (MHz)  Gain (dB)  PM (deg)  Headroom (mV)  Settle (ns)  Modes ok  CM err (mV)
======================  ===========  =========  ========  =============  ===========  ========  ===========
ff, 1.08 V, 85 C        73.56        51.99      74.7      -72.8          71.12        4         1.72
ss, 1.08 V, -40 C, bcs  74.84        58.94      72.5      25.4           67.66        4         3.11
ff, 1.32 V, 85 C, wcs   76.11        54.30      74.6      36.5           61.70        4         2.29
sf, 1.20 V, 27 C        74.83        56.61      73.7      30.9           64.09        4         1.06
fs, 1.20 V, 27 C        76.37        56.29      73.7      30.0           63.08        4         2.73
======================  ===========  =========  ========  =============  ===========  ========  ===========

Every crossing passes the whole bench in all four modes. The settling time is
the slower of a rising and a falling step, read against the output's value
6 us after the step. At ff, 1.08 V and 85 C the closed-loop gain reads 1.955
to 1.959, within the whole bench's 3%, and the DC gain 51.99 dB, 0.01 dB
under the 52 dB design target. The stack headroom is negative there, as at
ss_hot. The same crossing with bcs passives is held to the settling limit by
the settling_low_supply row (section 4.4).

10. Layout
==========

The core (four units with common-centroid input pairs, three power-down
switches and the CMFB) is drawn by layout/karto_core.py and shown below. The
CMFB lies under the whole row, and its three MIM capacitors sit over the
units, where Metal5 is free.

.. figure:: plots/karto_core_layout.png

   Drawn karto_core, 179.9 um by 110.5 um

The layout figures are listed in the following table. They come from the core's
configuration (``make layout`` and ``signoff run signoff/karto_core.toml``,
commit 8c29093).

===========  ================================  ============
Check        Result                            Limit
===========  ================================  ============
Size         179.9 um by 110.5 um
Area         19,883 um2                        20,000 um2
DRC          no violation (PDK decks)          0
LVS          188 devices and 17 ports match    match
Extraction   wiring capacitance only, no
             resistors
Core bench   lowest gain 52.73 dB (ss_hot)     50 dB
===========  ================================  ============

Density and antenna rules were not run. The core's electrical rows are
judged in signoff/karto.toml on its extraction. The bias and the mux are not
drawn, and the register is routed separately by the OpenROAD flow
(section 5).
