=====================
KARTO design review
=====================

1. Method
=========

Before design work the plan was worked through against the specification,
case by case, at the worst corner and with real loads. Each finding R1 to R11
is a failing case that was shown by hand calculation with the PDK's numbers.
A second reading of the plan and the specification added cases S1 and S2,
which were found by reading alone and then shown on the transistors by the
runs named in the table. The table is updated as the tests and runs that
cover each case land.

2. Findings
===========

The findings, their fixes and the test or run that covers each are listed in
the following table. "Pending" means that the covering part is not built yet
and stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the mux selects tied off, ATEST reads leakage at every trim code
       and the search settles on an end code, so GBW can be 20% off with
       nothing flagged.
     - high
     - The test register (karto_ctrl) runs inside ngspice from the first
       stage. The trim selection fails when the current moves by less than
       half a step between codes.
     - Trim procedure at every corner in the ac, settle, supply and swing
       benches. Unit test ``test_trim_flat_reading_fails``.
   * - R2
     - Offset-sized sinks on vcmfb put about 4 pF on that node, which leaves
       the CM loop with 16 to 33 degrees of margin.
     - high
     - Each sink is split into a fixed part on vbn (two 4 um fingers, about
       70% of the current) and one finger on vcmfb. The CMFB degenerates its
       sensing pairs, and its output diode sat under a cascode on vbnc, so
       the copy onto vcmfb holds over the corners. The diode now sits under
       a copy of a sensing device on VCM, driven through a follower.
     - phase_margin_cm row at every corner. The ac bench prints the CM loop
       gain and crossover of each mode.
   * - R3
     - Without vcmfb on the core's ports, mux channel 5 has no net, the CM
       loop cannot be opened on the extracted core, and the tester's
       capacitance would land on the CM loop.
     - medium
     - karto_core brings out vcmfb_out and vcmfb, joined in the top level.
       The mux reads vcmfb through about 100 kOhm of rppd.
     - ac bench (loop broken at that junction). whole bench reads channel 5.
       LVS of the drawn core (signoff run of the core configuration).
   * - R4
     - A model that divides N gm0 by 1 pF predicts 89 MHz in mode 11, because
       the outputs carry about 0.11 pF of their own.
     - medium
     - The model takes its output capacitance from the output admittance of
       a core run at the same corner, with the bench load taken off.
     - model_gbw row at every corner (model bench). Planted fault
       ``unit_enable``.
   * - R5
     - Four input pairs load each input with about 0.2 pF, so the feedback
       factor falls to 0.25 and the slow cold loop starts slew-limited.
     - medium
     - Budget restated at 0.2 pF per side. Input devices are 6.4 um by 1 um.
     - settling row at every corner.
   * - R6
     - Three units switching on take about 0.8 pC from the bias lines, so the
       original 10 mV step rule needed about 80 pF of decoupling.
     - medium
     - Modes change in reset. The always-on unit must recover within 2 us.
     - whole bench (recover_us, and a mode counts only when recovered).
   * - R7
     - The GBW window had no reserve, and a 1 pF load drawn as cmim moves with
       the capacitor corner where the trim cannot see it.
     - high
     - The 1 pF loads are fixed bench capacitors. A 1% reserve is kept. The
       trim target is set from the typical corner.
     - gbw_mode00 and gbw_mode11 rows at every corner.
   * - R8
     - A true offset sigma of 2.48 mV reads above 3 mV for about one seed in
       twenty with 30 samples.
     - medium
     - The offset row takes 100 samples. The design target is 2.4 mV.
     - offset row. ``make mismatch`` (200 samples, outside CI, recorded).
   * - R9
     - A minimum transmission gate passing a mid-rail line conducts through
       neither device at ss_cold and 1.08 V.
     - high
     - Every switch is sized at ss_cold and 1.08 V with L = 0.5 um on
       mid-rail lines.
     - ``make pdsw-ron`` at ss_cold (outside CI), phase_margin_cm and
       settling rows at ss_cold.
   * - R10
     - A start-up deck that ramps VDD from 0 V can start the beta multiplier
       without its start-up circuit.
     - medium
     - The startup bench adds a run from the parked state.
     - startup row at every corner. Planted fault ``startup_disabled``.
   * - R11
     - With RST_N high at power-up the register can wake in test mode and put
       a bias line on a grounded ATEST.
     - medium
     - RST_N is held low through power-up in every bench.
     - whole bench. logic_reset row (the register's reset test in Icarus).
   * - S1
     - The start-up figure compares the reference with its own final value,
       so a bias that never starts sits at constant leakage and reads as
       started at once.
     - high
     - The startup bench solves the conducting operating point separately
       and fails any run that does not end within 5% of it.
     - startup row. Planted fault ``startup_disabled``.
   * - S2
     - No bench forces single units or reads mux channels 1 to 5 on the
       transistors, so swapped enables or channels pass every row.
     - medium
     - The whole bench loads each unit code and checks which tails conduct,
       then reads channels 1 to 5 against their nodes. Any failure lowers
       modes_ok.
     - main and main_typical rows. Known-answer tests in
       ``tests/test_benches.py``. Planted fault ``unit_enable`` (model_gbw
       row).

3. Review of the first stage
============================

The first stage was run at the three corners it was built for and at the far
corners of the supply and temperature box, with the project's benches changed
only in corner. The findings G1 to G8, their fixes and the tests or runs that
cover them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - DC gain 46.4 dB at ss, 1.08 V, 85 C and 48.8 dB at ff, 1.08 V, 85 C,
       so the 50 dB row failed inside the specification's range.
     - high
     - ss_hot joins the corners, with 52 dB as the design target there. Each
       output-stack device keeps 50 mV above VDS,sat at VCM +- 0.2 V.
     - dc_gain row at ss_hot. The ac bench prints headroom_min_mv and
       unit_gm_gds. ff at 1.08 V and 85 C in ``make crossings``.
   * - G2
     - With the code held, GBW in mode 11 moved from 75.7 to 84.5 MHz between
       1.08 V and 1.32 V at tt, and after trim it spanned 70.9 to 90.5 MHz
       over the corners.
     - high
     - The bias holds ITEST and GBW11 within 1% over supply and 2% over
       temperature, the tails have their own line vbt, and the trim target
       sits at the centre of the five corners.
     - gbw_mode11 row at ss_hot and ff_cold. ``make sweeps`` (doc/sweeps.rst).
   * - G3
     - The CM loop's centre rested on a mirror ratio, so the output CM was
       55 mV off at ss_hot and 64 mV off at ff_cold, and every mode failed.
     - high
     - The fixed sinks are biased from a replica of source less input current
       (karto_sinkref), so the CM loop corrects only mismatch and drift.
     - main row at five corners. whole prints cm_err per mode. swing prints
       cm_shift_mv at ss_cold. ac prints cm_gain per mode.
   * - G4
     - At ss_hot a 0.2 V step settled in 371 ns, because the CM error pushed
       the output stacks out of saturation.
     - high
     - Follows from G1 and G3.
     - settling row at ss_hot.
   * - G5
     - Offset sigma read 2.61 mV with 100 samples, above the 2.4 mV design
       target.
     - medium
     - Smaller input-referred share of the folding sources and fixed sinks,
       long vcmfb sink parts, ABBA sources and sinks in the drawn core.
     - offset row. ``make mismatch`` (doc/mismatch.rst).
   * - G6
     - The whole bench's operating point came from ngspice's transient
       fallback.
     - medium
     - The whole bench ramps VDD from 0 V with uic, and any fallback note
       voids a run.
     - whole bench, whose post-processing voids a run whose log holds the
       fallback note. Unit test ``test_log_void_lines``.
   * - G7
     - A voltage channel put the tester's capacitance on its bias line, and
       with 2 pF on vbp the outputs rose to 1.05 V for about 1 us.
     - low
     - Each voltage channel of the mux passes through an rppd isolation
       resistor.
     - whole bench test-mode run with 2 pF on ATEST (channel_cm_dev_mv).
   * - G8
     - The start-up fault's header claimed that the bias keeps its zero-current
       state, while it leaves it after about 30 us through leakage.
     - low
     - The header states what the patch does and what the parked-state run
       sees.
     - Text of tests/faults/startup_disabled.patch.

4. Review of the revised plan
=============================

The plan as revised for the second stage was read against the specification
and the first-stage netlists, and worked through by hand calculation. The
findings V1 to V5 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A single-pole CM loop with a 4 MHz crossover has 26 to 32 dB of DC
       gain, so a loop-gain budget of 40 dB cannot hold, and even 40 dB
       leaves 11 to 28 mV of the first cut's imbalance.
     - high
     - The CM budget is set on the error (10 mV), and the imbalance is cut by
       the sink replica.
     - main row at five corners. whole cm_err per mode. ac cm_gain and
       pm_cm_min_deg.
   * - V2
     - With the outputs at 0.34 V and 0.74 V at ss_cold, an NMOS sensing
       device in strong inversion lacks about 0.13 V of headroom, and the DDA
       under-reads the common mode.
     - high
     - Sensing devices in weak inversion with low-VDS,sat tails, degeneration
       sized for +- 0.2 V per output.
     - swing bench cm_shift_mv at ss_cold. settling row at ss_cold.
   * - V3
     - The tail's drain follows VCM less the input VGS, so the tail current
       and input gm move 1.4% to 2.8% over supply whatever the reference does.
     - medium
     - The tails get their own line vbt from a replica of the input device on
       VCM over a tail copy, passed by each pdsw and read on mux channel 7.
     - ``make sweeps``. whole bench reads channel 7 (atest_vbt_err_mv).
   * - V4
     - The offset budget left out the sink parts on vcmfb, which add 0.65 to
       0.85 mV at 4 um by 2 um.
     - medium
     - Long vcmfb sink parts in strong inversion.
     - offset row. ``make mismatch``.
   * - V5
     - Extracted, each folding node carries about 100 fF, so the phase margin
       falls to about 70 degrees.
     - low
     - fa and fb are routed apart, and the extracted margin is budgeted at
       68 degrees.
     - phase_margin row on the extracted core at five corners.

5. Review of the changed bias, sink reference and CMFB
======================================================

The changed netlists of the bias (vbt line, regulated K-device cascode, rhigh
share, cascode gate lines at 4 Iref), the sink reference and the CMFB were
read against the specification and the plan by a reviewer with no part in
them, at commit d29ec42. Each case was worked through with runs of the
project's benches and scratch decks at ss_hot and ff_cold. The findings N1 to
N4 are listed in the following table. N4 is a hand estimate, and the others
were run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - At ss_hot with the outputs at VCM +- 0.2 V the PMOS cascode on the
       high output is 126 mV below VDS,sat and the NMOS cascode on the low
       output 83 mV (ac bench, schematic and extracted). The swing bench at
       ss_hot reads a gain drop of 20.2 dB at +- 0.4 V differential, and the
       whole bench a closed-loop gain of 1.949 in mode 00.
     - high
     - Open. The kit's VDS,sat floor of about 0.13 V at 85 C leaves the
       50 mV margin out of reach in 0.34 V (design notes, section 1.4); the
       figure stands in the pending list.
     - ac headroom_min_mv at five corners. swing bench (its row is judged
       at ss_cold only). whole gain per mode.
   * - N2
     - The sink-reference loop has 37 to 54 degrees of phase margin (loop
       opened at the amplifier input in a scratch AC run, ff_cold mode 11
       37.2 degrees, mode 00 40.2 degrees, ss_hot 47.6 and 54.3 degrees),
       because its zero lies only 1.4 to 2.5 times below crossover. A 200 nA
       kick into vbn overshoots by 46% at ff_cold.
     - medium
     - xcz raised from 1 pF to 4 pF, which puts the zero near 0.8 MHz. The
       same scratch run at ff_cold then gave 60.4 degrees in mode 00 and
       65.1 degrees in mode 11, and the whole bench recovered from mode
       changes within 1.34 us at ff_cold and 1.60 us at ss_hot (schematic
       sink reference, extracted core). ss_hot was not rerun in the loop.
     - loops bench (sink-reference loop broken at the amplifier input,
       double injection, modes 00 and 11) at five corners, held to 60
       degrees by the phase_margin_sinkref row. On commit d0c11e6 it read
       60.2 to 63.0 degrees in mode 00 and 66.1 to 78.1 degrees in mode 11.
       A 6 pF xcz gave 62.7 degrees at ff_hot in mode 00 but slowed the mode
       recovery at ss_hot from 1.60 us to 1.84 us, so it was not taken.
   * - N3
     - Under mismatch the output CM moves far beyond 10 mV: 100 samples at
       tt, mode 00, code 8 gave a CM error sigma of 25.9 mV (range -52 to
       +55 mV, 36 samples beyond the whole bench's 25 mV check). A 1 mV
       gate shift of the half-scale copy's source moves the CM by 11.4 mV,
       of its sink 8.0 mV and of its tail 6.1 mV.
     - high
     - Open. Three variants of a slow second CM path, an integrator from
       vcmfb against vbn onto part of the copy's sink, were run and none
       kept (design notes, section 2.6). The best cut the sigma to 7.0 mV
       but failed the whole bench at ss_cold.
     - offset bench prints cm_err_mv for each of its 100 samples, held to
       10 mV in every sample by the cm_error_mismatch row, which stands in
       the pending list.
   * - N4
     - The vbt shift sink xn17 has 2 um fingers against the 4 um of its
       reference xn3. Narrow fingers carried about 4% less than drawn in
       the first CMFB, which would put the tail copy about 1% high and GBW
       about 0.5% high.
     - low
     - Open. The supply and temperature sweeps hold GBW in mode 11 within
       0.52% and 1.43% with it.
     - ``make sweeps``. gbw_mode11 row at five corners.

The reviewer also ran cases that held: the sink-reference loop has negative
feedback, holds its copy output within 2 mV of VCM and cannot latch at a
wrong point, vcmfb rests within 1.4 mV of vbn, the CMFB's local loop settles
a kick in about 40 ns, and the output CM is back within 10 mV 1.63 us after
three units switch on at once at ff_cold. The regulated cascode of the K
device, the start-up bench, the ITEST steps, the mux and the drawn core were
not part of this review.

6. Review of the fourth-stage plan
==================================

The plan for the fourth stage was read against the specification and the
landed design, and the cases F1 to F5 and W1 to W6 were each shown on the
landed transistors or by hand calculation with the PDK's numbers. Their
fixes and the tests or runs that cover them are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The core's own configuration stood open on a 'tool:' row, but the
       sign-off tool refuses an analog configuration with no bench row by
       its documented rules, so the core was never judged by a bench of its
       own.
     - medium
     - The core's configuration has the five corners and a command bench
       (core) that simulates the drawn core with the bias and sink
       reference as schematics, with the row core_gain at 50 dB. The
       'tool:' row is gone.
     - ``signoff run signoff/karto_core.toml`` in CI
   * - F2
     - The plan asked ITEST to hold +-2% over temperature, which a
       constant-gm bias cannot do (ITEST moves -28% to +28% from -40 C to
       85 C while GBW in mode 11 moves 1.43% with the code held).
     - low
     - The temperature share applies to GBW with the code held, and the
       datasheet states that the ITEST target holds at 27 C alone. The
       itest_temperature row is gone.
     - ``make sweeps``, which holds the code over temperature at tt and on
       the slow and fast corners
   * - F3
     - The output CM of the 100 offset samples spanned -56 mV to +70 mV
       (sigma 23.3 mV) at tt in mode 00, and the whole bench read 16 mV to
       19 mV at ff_cold, ss_cold and ff_hot with the outputs apart.
     - high
     - A PI common-mode loop (design notes, section 2.8), reviewed in
       section 7. The sink reference's tail copy grew to four times its
       area. The source and sink copies kept their area, because the two
       ways of growing them failed (design notes, section 2.12), and the
       integrating path takes up their share.
     - cm_error_mismatch row (100 samples within +-10 mV); the whole bench's
       CM check at 10 mV in every mode at five corners; ``make mismatch``
       (200 samples)
   * - F4
     - At ff, 1.08 V, 85 C the whole bench read a closed-loop gain of 1.935,
       and the stacks sat 120 mV below VDS,sat at +-0.2 V per output.
     - high
     - vbpc and vbnc were placed over the five corners (design notes,
       section 4.12). The crossing passes the whole bench. The swing row
       holds at four corners, and at ss_hot it is out of reach by any
       placement of the lines (design notes, section 1.7) and stands in the
       pending list with its figure.
     - swing_corners row at five corners; ``make crossings``; headroom
       figure of the ac bench
   * - F5
     - The shared blocks drew about 103 uA, mostly in vbpc and vbnc
       branches at 4 Iref, which left no current for a stronger CMFB.
     - medium
     - The vbpc and vbnc branches run at 2 Iref and pay for the CMFB and
       for the vbp branch at 2 Iref. The shared budget is 110 uA at tt with
       I00/I11 at 0.52 or less at every corner, and the supply bench prints
       shared_ua and unit_ua.
     - current_ratio row at five corners; supply bench figures
   * - W1
     - A DDA fast and linear enough for the plan's single loop needed 35 uA
       to 100 uA, while the shared current could not grow.
     - high
     - The fast path of the PI loop needs no more than the proportional
       gain that its margin allows, and the integrating path is slow and
       draws about 4 uA.
     - current_ratio row; supply bench figures
   * - W2
     - With the CM drive scaled with N, the CM crossover reached 37 MHz in
       mode 11, where the NMOS cascode sources and the pdsw gate into the
       local line cost phase that the first revision left out.
     - high
     - Each unit that is on adds its own load slice to the vcmfb line, so
       the crossover stays near its mode 00 value (0.92 MHz to 2.51 MHz over
       the modes and corners). Those two poles lie near 180 MHz and
       240 MHz and cost under 2 degrees there.
     - phase_margin_cm row in every mode and corner; ac bench prints the CM
       crossover per mode
   * - W3
     - A CM drive of 30% of the sink in 4 um2 of gate would lower the sink
       node's resistance and take the ss_hot gain from 52.1 dB to about
       49.6 dB.
     - high
     - The drives stay at 1.5u/3u, about 10% of each sink, and their I/L is
       under a fifth of the sink node's total.
     - dc_gain row at ss_hot
   * - W4
     - The landed CMFB's gain fell 3.6 dB at +-0.2 V at ss_cold, because
       the low input at 0.34 V left the sensing device and its tail no
       headroom.
     - medium
     - The fast pair is degenerated over split tails, and its gain moves
       by +1.6 dB at ss_cold with each output 0.2 V off (section 7).
     - swing bench cm_shift_mv at five corners
   * - W5
     - Once the bias is drawn, a start-up fault in the schematic alone
       either leaves the extracted bias working or stops the LVS match.
     - medium
     - Left for the fifth stage, which draws the bias.
     - the startup_disabled fault in CI
   * - W6
     - The offset shares added to 2.53 mV against the 2.4 mV target before
       the CM drive was counted.
     - low
     - The budget is restated from the measured figures: the offset bench
       reads an input offset sigma of 2.2 mV over 100 samples.
     - offset row; ``make mismatch``

7. Review of the PI common-mode loop
====================================

The rebuilt CM loop (the PI CMFB, the vcmfb load slices in the CMFB and in
each pdsw, and the smaller CM drives) was read against the specification and
the plan by a reviewer with no part in it, at commit 0cc50b2 on the schematic.
The reviewer ran the ac, swing, whole and offset benches at ss_cold and tt,
240 mismatch operating points with mismatch switched on by device group,
probe decks with the CM loop broken, double injection into the two local
loops at four corners, and a transient of the whole deck with the CMFB's
inner nodes probed. The loop was found stable with wide margins and with no
state in which it latches (79 to 83 degrees and 31 to 33 dB of gain margin at
ss_cold). The findings P1 to P9 and what was done about each are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The integrator's own offset, with mismatch on the integrating path
       alone, is 1.29 mV sigma of output CM (40 samples at tt), against the
       1 mV that the plan allows a slow path. The tails (0.67 mV), the pairs
       (0.57 mV) and the mirror and cascodes (0.48 mV) share it, because the
       split-tail degeneration turns tail mismatch into input offset.
     - high
     - Open. The whole loop holds every one of the 100 offset samples
       within 3.9 mV (section 9 of the datasheet). A common tail with the
       degeneration split into the source legs would take the tails out of
       the offset, at the cost of headroom at ss_cold, and was not tried.
       The figure stands in the pending list.
     - cm_error_mismatch row; ``make mismatch``
   * - P2
     - The integrator's range was set by the headroom of qy above the
       replica level, not by its output tails. The worst offset sample
       reached only +0.47 uA of its 1.2 uA and read 6.43 mV.
     - high
     - The output pair's degeneration was halved, so the whole output
       current is reached within about 60 mV. The worst of the 100 samples
       then read 3.9 mV. qr was not moved.
     - cm_error_mismatch row (100 samples)
   * - P3
     - With the integrating capacitor to VDD, qy started at VDD at
       power-up, and the output CM took about 8 us to settle, so the mode 00
       reading of the whole bench was taken on the unwinding tail.
     - medium
     - The capacitor now lies across qy and qr, so both come up together.
       At ss_hot the output CM then sits within 1.6 mV from 3 us on
       (extracted core, commit b8dd744). At ss_cold the power-up still drives the outputs 0.5 V
       high while vbn comes up, and the extracted core reads 23 mV at 4.6 us
       and 11.7 mV at the mode 00 step, which the PI doublet takes some
       microseconds to remove. No power-up recovery figure was added.
     - whole bench cm_err in mode 00 at five corners
   * - P4
     - A vbn dip at a mode change moved the replica level under the held
       qy, which wound the integrator and used 80% of the 2 us recovery.
     - medium
     - The capacitor across qy and qr moves both together. The vbp branch
       now runs at 2 Iref (design notes, section 2.11).
     - whole bench recover_us at five corners; ``make crossings``
   * - P5
     - The fast path's g_cm was 6 to 13 uS per output against the plan's
       32 uS, with the crossover at 0.67 to 1.56 MHz against 4.6 MHz.
     - medium
     - The fast pair's degeneration was halved, which raises the crossover
       to 0.92 to 2.51 MHz over the corners (ac bench, extracted core, CI run of 50f30c3). The static error is
       held by the integrating path, so the plan's single-loop budget does
       not apply. g_cm was not measured again.
     - phase_margin_cm row; ac bench cm_ugf figures
   * - P6
     - With each output 0.2 V off, the fast path's gain moves by +1.6 dB at
       ss_cold and +1.8 dB at ss_hot, within 3 dB, and the integrator's DC
       gain falls 4 to 5 dB.
     - low
     - None needed.
     - swing bench cm_shift_mv at five corners
   * - P7
     - The local loop through the level-shifted mirror diode had 61.7 to
       66.4 degrees, below the 65 degree target at three corners, with its
       second pole at gl.
     - low
     - Open. Twice the shifter current (xsl, and xrs with it for the
       replica) costs 1.9 uA at tt and put I00/I11 at 0.522 at ff_cold,
       over its 0.52 budget, so it was taken back. The local loops stay as
       reviewed, above the 60 degree row and below the target at three
       corners. No bench breaks them, because the extracted core is flat.
     - whole bench transients at five corners
   * - P8
     - The layout still drew the previous CMFB, so every figure was
       schematic only.
     - medium
     - The core was re-drawn with the MIM capacitors over the units
       (19,883 um2, LVS clean).
     - ``signoff run signoff/karto_core.toml``; extracted benches in CI
   * - P9
     - The reviewed worktree held uncommitted changes.
     - low
     - Committed before the runs that the documents name.
     - CI on a clean clone

8. Findings from later runs
===========================

Faults that later runs found in the landed design are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ff, 1.08 V, 85 C the step settled in 197.7 ns, because the high
       output's integrating CMFB device entered triode and the output CM
       walked 7 mV.
     - high
     - Follower xvf narrowed to 2u/1u, raising vcas.
     - settling_low_supply row
   * - L2
     - The datasheet judged mode recovery against a still-moving level, and
       its load table matched no present run.
     - low
     - Sections 3, 4.6 and 7 corrected, the table recomputed from section 4.2.
     - whole bench recovery check; ac bench
