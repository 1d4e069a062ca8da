# KARTO

KARTO is a power-scalable, fully differential baseband OTA for IHP SG13G2 at
1.2 V. Four identical folded-cascode units share one trimmed beta-multiplier
bias and one differential-difference CMFB. Unit 1 is always on, MODE0 adds
unit 2 and MODE1 adds units 3 and 4, so the unity-gain frequency steps from
20 MHz to 80 MHz over the four modes while the DC gain stays put. A six-bit
serial test register forces single units on and routes the bias lines, the
CMFB line and a copy of the reference current to the ATEST pin, where the
production tester reads the current and sets the 4-bit trim code.

Every analog block is hand-written SPICE on the kit's sg13_lv devices, rppd
resistors and cmim capacitors. The register is synthesisable SystemVerilog
that runs inside ngspice through d_cosim and Icarus.

The datasheet in doc/datasheet.rst gives the pins, modes, figures at the
corners, trim procedure and layout for a user of the IP.

## 1. Block diagram

The signal path and the test path are shown below.

```
            INP INN                                   OUTP OUTN
               │                                          ▲
               ▼                                          │
   ┌───────────────────────── karto_core ─────────────────┴──────┐
   │ unit 1 (always on)                                          │
   │ pdsw ─ unit 2      (EN2)                                    │
   │ pdsw ─ unit 3      (EN3)        karto_cmfb ◄── OUTP OUTN VCM │
   │ pdsw ─ unit 4      (EN4)            │ vcmfb_out              │
   └──────▲──────────────────────────────┼────────────────────────┘
          │ vbt vbn vbp vbpc vbnc        └──► vcmfb (to the sinks)
   ┌──────┴──────┐ ITEST  ┌───────────┐
   │ karto_bias  ├───────►│ karto_mux ├──► ATEST
   └──────▲──────┘        └─────▲─────┘
     TRIM3..0                   │ SEL1..7
                          ┌─────┴──────┐
   RST_N SCLK SDI SLE ───►│ karto_ctrl ├──► EN2 EN3 EN4
   MODE0 MODE1 ──────────►└────────────┘
```

The blocks are listed in the following table, one file each under circuits/
and rtl/.

| Block      | File                   | Contents |
|------------|------------------------|----------|
| karto_unit | circuits/karto_unit.sp | NMOS-input folded cascode, sinks split into a fixed part on vbn and a part on vcmfb |
| karto_pdsw | circuits/karto_pdsw.sp | transmission gates on the six bias lines, parking devices, enable inverters, the unit's slice of the vcmfb load |
| karto_cmfb | circuits/karto_cmfb.sp | PI common-mode feedback: a fast degenerated differential-difference amplifier and a cascoded integrating one whose bounded output current joins it on vcmfb_out, and unit 1's slice of the vcmfb load |
| karto_core | circuits/karto_core.sp, layout/karto_core.py | unit 1, three switches with units 2 to 4, the CMFB; drawn by a klayout.db script |
| karto_bias | circuits/karto_bias.sp | beta multiplier with start-up, 4-bit rppd trim, tail replica on VCM, wide-swing bias branches, decoupling, ITEST |
| karto_sinkref | circuits/karto_sinkref.sp | copy of one unit half that sets the fixed sinks to source less input current |
| karto_mux  | circuits/karto_mux.sp  | one-hot transmission-gate mux from seven nodes to ATEST, voltage channels through rppd isolation |
| karto_ctrl | rtl/karto_ctrl.sv, circuits/karto_ctrl.sp | test register and mode decode, and its ngspice wrapper |
| karto      | circuits/karto.sp      | top level |

## 2. Ports

The top-level ports are listed in the following table.

| Port             | Direction | Function |
|------------------|-----------|----------|
| VDD, VSS         | supply    | 1.08 V to 1.32 V |
| INP, INN         | input     | differential input |
| OUTP, OUTN       | output    | differential output, 1 pF load each |
| VCM              | input     | output common-mode reference, VDD/2 |
| MODE0, MODE1     | input     | mode bits: EN2 = MODE0, EN3 = EN4 = MODE1 |
| TRIM0 to TRIM3   | input     | bias trim code, TRIM3 is the MSB, code 8 is nominal |
| RST_N            | input     | test register reset, asynchronous, active low, held low through power-up |
| SCLK, SDI, SLE   | input     | test register clock, data and load strobe |
| ATEST            | analog    | test pin, high impedance unless a channel is selected |

RST_N must be held low while VDD ramps. A register that wakes with test_en set
ignores the mode pins and can put a bias line on a grounded ATEST.

## 3. Test register and trim

The register holds six bits, shifted in on rising SCLK edges with the MSB
first and copied to the active register on the rising edge of SLE. RST_N
clears both. The fields are listed in the following table.

| Bits  | Name    | Function |
|-------|---------|----------|
| [5]   | test_en | 0 gives normal operation from MODE0 and MODE1 |
| [4:3] | unit    | with test_en, 0 leaves unit 1 alone, 1 to 3 turn on unit 2, 3 or 4 beside unit 1 |
| [2:0] | channel | with test_en, 0 is off, 1 to 7 select vbn, vbp, vbpc, vbnc, vcmfb, ITEST and vbt |

The trim is set at 27 °C and 1.2 V. The tester loads channel 6, holds ATEST
at 0.6 V, reads the current at each of the 16 codes after 3 µs of settling,
and keeps the code whose current is nearest 4.98 µA. The procedure stops
without a code when the current moves by less than half of the expected 3%
step between two codes. The code is then held over supply and temperature.
The ac, settle, supply and swing benches run this procedure at every corner
through the register pins before they measure.

The register's RTL is checked on its own in Icarus by two testbenches in
logic/, which the logic bench runs. The first compares every output with a
behavioural model of the register after each of about 700 loads (every word
in every mode, SLE and RST_N in mid-word, and a fixed-seed random sequence).
The second holds RST_N low with every other input unknown or toggling and
counts any unknown output after reset.

## 4. Behavioural model

models/karto_ota.va is a continuous-time Verilog-A model of the amplifier
for OpenVAF, which `make build` compiles into build/karto_ota.osdi. It has
the chip's analog pins and its mode and trim pins (VDD VSS INP INN OUTP OUTN
VCM MODE0 MODE1 TRIM0 TRIM1 TRIM2 TRIM3 ATEST) and stands for the chip in
normal operation, with the test register left out. With N = 1 + MODE0 +
2 MODE1 units on and 1 pF on each output, its differential gain is

    A(s) = N gm / (N gout + s (cout + CL)) / (1 + s / wp2)

where wp2 is the folding-node pole. The CM loop is a first-order loop
g_cmfb / (g_cm + s (cout + cload_ref)) with the DC gain cm_gain and the
crossover cm_ugf, and the supply draws ishared + N iunit. ITEST follows the
trim resistor as a beta multiplier does, ITEST = itest_ref (R_ref / R)^alpha
with R = r_high + rsh (r_fixed + (15 - code) r_lsb), and gm, gout, wp2 and the
supply current follow ITEST with their own exponents. With channel = 6 the
model sources ITEST from ATEST, as the chip does with channel 6 selected.

The model bench takes every parameter from block runs at the corner, on the
same netlists as the other benches. It runs the tester's trim, then unit 1
alone in mode 00 at the trimmed code and four codes away: its transconductance
with the outputs held at AC ground (gm0, the folding pole from the phase
between 10 MHz and 100 MHz, and the input capacitance), and the core's output
admittance with the inputs at AC ground (gout0 and cout, the 1 pF bench load
taken off). The supply current in each mode, the trim resistor's parts at
code 0 and the CM loop's DC gain and crossover (the ac bench's break in mode
00) complete the card. The model then runs in the ac bench's open-loop
testbench in each mode, and gbw_err_pct is the largest GBW error against the
transistors over the four modes. The card is written to the run folder as
karto_ota.model.

## 5. Results

Every row of the specification is listed below with its figure at each of
the five corners, followed by the project's own rows (the sink-reference
loop's phase margin, the gain drop at the swing edges at every corner and
the output CM under mismatch). The rows that
simulate the core (ac, settle, supply, swing, whole, offset, loops) run on
its extraction from the drawn layout, with the bias and the mux as schematics
(hand-written SPICE with junction areas and estimated wire loads), and the
trim procedure runs at each corner. The offset row is the sigma of 100
mismatch samples at tt, and the cm_error_mismatch row gives the sample
furthest from VCM. The model_gbw row compares the Verilog-A model, with the
parameters that its bench takes at the same corner, against the extracted
core. A blank cell is a corner that the row does not name.

<!-- results: begin -->
Written by scripts/results_table.py from the CI run (.ci/run, signoff run signoff/karto.toml) of commit 94f9f44 on 2026-12-25, extracted core with schematic bias and mux; edit the script, not this table.

| Row | Figure | Limit | Unit | tt | ss_cold | ff_hot | ss_hot | ff_cold | From | Status |
|-----|--------|-------|------|----|----|----|----|----|------|--------|
| gbw_mode00 | ac.gbw00_mhz | ≥ 17 | MHz | 19.52 | 19.37 | 19.79 | 19.07 | 20.46 | extracted core | met |
| gbw_mode11 | ac.gbw11_mhz | ≥ 72, ≤ 88 | MHz | 74.77 | 74.11 | 75.87 | 72.66 | 78.44 | extracted core | met |
| gbw_ratio | ac.gbw_ratio | ≥ 3.6 (stretch) |  | 3.83 | 3.825 | 3.833 | 3.81 | 3.834 | extracted core | met |
| dc_gain | ac.gain_min_db | ≥ 50 | dB | 56.49 | 58.96 | 54.35 | 52.73 | 60.21 | extracted core | met |
| dc_gain_spread | ac.gain_spread_db | ≤ 3 | dB | 0.05707 | 0.00311 | 0.8384 | 0.1533 | 0.01958 | extracted core | met |
| phase_margin | ac.pm_min_deg | ≥ 60 | deg | 73.78 | 72.46 | 74.62 | 74.68 | 72.47 | extracted core | met |
| phase_margin_cm | ac.pm_cm_min_deg | ≥ 60 | deg | 74.97 | 76.71 | 71.61 | 76.35 | 72.92 | extracted core | met |
| settling | settle.settle_ns | ≤ 90 | ns | 64.26 | 62.93 | 63.11 | 73.81 | 63.25 | extracted core | met |
| power_mode11 | supply.p11_mw | ≤ 0.8 | mW | 0.3523 |  |  |  |  | extracted core | met |
| current_ratio | supply.i00_ratio | ≤ 0.55 |  | 0.5114 | 0.5066 | 0.5134 | 0.5072 | 0.5185 | extracted core | met |
| offset | offset.vos_mv | ≤ 3 | mV | 2.268 |  |  |  |  | extracted core | met |
| swing | swing.gain_drop_db | ≤ 3 (stretch) | dB |  | 1.515 |  |  |  | extracted core | met |
| main_typical | whole.modes_ok | ≥ 4 |  | 4 |  |  |  |  | extracted core | met |
| main | whole.modes_ok | ≥ 4 |  | 4 | 4 | 4 | 4 | 4 | extracted core | met |
| startup | startup.t_start_us | ≤ 20 | us | 0.2214 | 0.3254 | 0.2039 | 0.157 | 0.2341 | schematic | met |
| model_gbw | model.gbw_err_pct | ≤ 10 | % | 0.5006 | 0.5049 | 0.4878 | 0.9024 | 0.5032 | model against extracted core | met |
| logic_bench | logic.failures | ≤ 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| logic_reset | logic.x_outputs | ≤ 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| flow_setup | flow.setup_slack_ns | ≥ 0 | ns | 9.972 |  |  |  |  | routed register | met |
| flow_hold | flow.hold_slack_ns | ≥ 0 | ns | 0.1236 |  |  |  |  | routed register | met |
| flow_drc | flow.drc_errors | ≤ 0 |  | 0 |  |  |  |  | routed register | met |
| settling_low_supply | settle.settle_ns | ≤ 90 | ns |  |  | 70.89 at vdd=1.08 |  |  | extracted core | met |
| phase_margin_sinkref | loops.pm_min_deg | ≥ 60 | deg | 69.25 | 70.94 | 67.77 | 69.75 | 67.8 | extracted core | met |
| swing_corners | swing.gain_drop_db | ≤ 3 | dB | 1.875 | 1.515 | 2.542 | 18.2 | 0.8405 | extracted core | missed |
| cm_error_mismatch | offset.cm_err_mv | ≥ -10, ≤ 10 | mV | 3.81 |  |  |  |  | extracted core | met |
<!-- results: end -->

The plots in doc/plots are drawn by `make plots` from runs of its own (at tt,
and at the five corners for the trim sweep), and each names its run in a footer. They are listed in the following table.

| Plot                  | Bench      | Contents |
|-----------------------|------------|----------|
| open_loop.png         | ac         | open-loop differential gain and phase in the four modes |
| step_mode11.png       | settle     | differential output of the gain-of-2 loop for a rising 0.2 V input step in mode 11 |
| trim_code.png         | trim_curve | ITEST in the tester's trim run and GBW in mode 11 at each trim code, with the chosen code and the trim target |
| trim_sweep.png        | model      | code chosen by the trim procedure on the model of each corner, and GBW in mode 11 with it, against the rppd sheet resistance (the run of `make trim_sweep`) |
| karto_core_layout.png |            | the drawn core, from KLayout |

## 6. Building and checking

Two commands do all the set-up on a fresh machine, from the project's root.

| Command      | What it does |
|--------------|--------------|
| `make`       | installs what is missing, builds the register for Icarus and the model with OpenVAF, draws the core, and runs the whole-circuit bench at tt on its extraction, printing its figures |
| `make check` | installs what is missing, runs the measurement tests (pytest), prints signoff/pending, runs `signoff run signoff/karto_core.toml` (the drawn core's DRC, LVS, area, its own gain bench at five corners and the layout fault) and then `signoff run signoff/karto.toml` |

Both start with scripts/setup, which installs the Debian packages patch,
iverilog and ngspice where they are missing and the Python packages numpy,
pytest, matplotlib and Pillow. CI runs `.ci/run`, which installs make where it is
missing, runs scripts/setup once, and then runs `make` in a clean clone of the
commit beside `make check`, so that both commands are checked on every run.
It fails when either fails. ngspice lowercases the path of the register
image that d_cosim loads, so the deck benches that the sign-off tool runs
(offset, startup) need the project under a path without capitals. The
command benches, and with them `make`, reach the image through a lowercase
link where the path has capitals.

The last CI run, on a clean clone of commit 94f9f44 beside the project with
an empty HOME and CI=true, ended in SIGNOFF PASS for the core's configuration
and SIGNOFF OPEN for signoff/karto.toml, whose one failing row (swing_corners
at ss_hot) stands in signoff/pending. It took 27 min 14 s on an 8-core
machine (spec 1,044 s with 7,795 s of bench runs, faults 515 s, the
clean-clone `make` 457 s beside them). The run of commit b9e3558, with the
same benches, circuits and figures, took 31 min 4 s (spec 1,238 s with
9,208 s of bench runs), so the time of a run moves by about 15% on this
machine for the same work. The commits after 94f9f44 change only the
documents.

Longer runs are make targets whose results are recorded in doc/, misses
included. They are listed in the following table.

| Command          | What it does |
|------------------|--------------|
| `make flow`      | runs the register through the kit's OpenROAD flow into build/flow and prints its slack and DRC figures (the flow bench of `make check` does the same) |
| `make layout`    | draws the core into build/karto_core.gds (never committed) |
| `make sweeps`    | ITEST and GBW in mode 11 over supply and temperature at tt, code held, into doc/sweeps.rst |
| `make crossings` | ac, settle and whole at the crossings of the specification's ranges, into doc/crossings.rst. The settle bench also runs at each crossing with the supply at 1.08 V, because signoff/karto.toml holds a row at that supply, and those runs are not recorded |
| `make mismatch`  | 200 mismatch samples of offset and output CM, and GBW in mode 11 after trim on the first 50, at tt, into doc/mismatch.rst |
| `make trim_sweep` | the model bench at the five corners, then the tester's trim procedure on each corner's model over rppd sheet resistance from 0.8 to 1.2 of typical, into doc/trim_sweep.rst |
| `make plots`     | runs the ac, settle and trim_curve benches at tt on the extracted core, and the runs of `make trim_sweep`, and draws the datasheet plots and the drawn core into doc/plots (PLOTS="open_loop step_mode11" makes a subset). The tt benches took 11 min 50 s with JOBS=3 on 9de0105, and `make trim_sweep` about 5 min with JOBS=4 on ab06927 |

The project needs these tools on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  stands in signoff/pending with its reason.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under PDK_ROOT.
- OpenVAF, which compiles the Verilog-A model. scripts/setup checks for it,
  as for the other tools that come with the machine.
- KLayout 0.30 with the kit's SG13_dev PCells, which draws the core and runs
  the kit's DRC deck, and Magic and Netgen, which extract the drawn core and
  match it against its schematic for `signoff`.
- Icarus Verilog 13 (iverilog, vvp) with its ngspice code model for d_cosim.
- Yosys with read_slang built in, OpenROAD and the OpenROAD flow scripts
  with their ihp-sg13g2 platform under FLOW_HOME (default /opt/orfs/flow),
  which place and route the register at the slow and fast corners with a 5%
  derate (flow/). The flow's own `make lvs` fails as installed and is not
  run; the register's rows are its slack and the router's DRC count.
- Python 3.11.

The specification asks for a script of the project's own that measures two of
the kit's layout rules (LU.b and the wide-metal spacing). It is not written,
because the drc check of `signoff` runs the kit's own DRC decks, which hold
both rules, on the drawn core (`signoff run signoff/karto_core.toml`).

## 7. Open items

Every row that is not met, and every part of the specification that is not
built, stands in signoff/pending with its reason. `make check` prints that
list before the sign-off run. The design failures met so far, with their
causes and fixes, are kept in doc/design_notes.rst, and the review of the plan
with the test that covers each case is in doc/design_review.rst.
