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
       sensing pairs, and its output diode sits under a cascode on vbnc, so
       the copy onto vcmfb holds over the corners.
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
       LVS of the core is pending with the layout.
   * - R4
     - A model that divides N gm0 by 1 pF predicts 89 MHz in mode 11, because
       the outputs carry about 0.11 pF of their own.
     - medium
     - The model takes its output capacitance from a core run at the same
       corner.
     - model_gbw row (pending, the model is not built).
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
     - offset row. The 200-sample run outside CI is pending.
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
     - whole bench. The register's reset test is pending.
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
       ``tests/test_benches.py``. The planted enable fault is pending.
