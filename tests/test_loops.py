# ------------------------------------------------------------------------------
# test_loops.py    Loop breaks and loop-gain figures of the loops bench
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from karto import loops, measure, spice
from karto.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------------------

# two levels below the top, out on a drain, a gate and a resistor besides xa1
SMALL = """* small
.subckt karto_sinkref VDD VSS VCM vbt vbn
xm5  out  vbt  fr   VDD sg13_lv_pmos w=16u l=0.5u ng=4   $ cascode
xr1  out  nz   VSS  rppd w=0.5u l=24u b=3
xa1  da   out  ta   VSS sg13_lv_nmos w=2u l=1u ng=1
xa2  db   VCM  ta   VSS sg13_lv_nmos w=2u l=1u ng=1
xa9  dn   out  VSS  VSS sg13_lv_nmos w=2u l=1u ng=1
.ends karto_sinkref
.subckt karto_bias VDD VSS VCM
+ vbt vbn
xsr  VDD VSS VCM vbt vbn
+ karto_sinkref
.ends karto_bias
.subckt karto_analog VDD VSS VCM vbt vbn
xbias VDD VSS VCM vbt vbn karto_bias
.ends karto_analog
xchip VDD 0 VCM vbt vbn karto_analog
"""


def cards(text):
    """Each card of a deck as its words, continuations joined and comments dropped."""
    found = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            found[-1] += words[1:]
        else:
            found.append(words)
    return found


def test_break_moves_exactly_that_gate():
    before, after = cards(SMALL), cards(loops.break_loop(SMALL, "sinkref"))
    assert len(after) == len(before)
    changed = {old[0] + " " + old[1]: new for old, new in zip(before, after) if old != new}
    assert changed == {
        ".subckt karto_sinkref": ".subckt karto_sinkref VDD VSS VCM vbt vbn out sinkref_load".split(),
        "xa1 da": "xa1 da sinkref_load ta VSS sg13_lv_nmos w=2u l=1u ng=1".split(),
        ".subckt karto_bias": ".subckt karto_bias VDD VSS VCM vbt vbn sinkref_driver sinkref_load".split(),
        "xsr VDD": "xsr VDD VSS VCM vbt vbn sinkref_driver sinkref_load karto_sinkref".split(),
        ".subckt karto_analog": (".subckt karto_analog VDD VSS VCM vbt vbn "
                                 "sinkref_driver sinkref_load").split(),
        "xbias VDD": "xbias VDD VSS VCM vbt vbn sinkref_driver sinkref_load karto_bias".split(),
        "xchip VDD": "xchip VDD 0 VCM vbt vbn sinkref_driver sinkref_load karto_analog".split(),
    }


def test_break_keeps_parameters_after_the_ports():
    text = SMALL.replace(".subckt karto_analog VDD VSS VCM vbt vbn",
                         ".subckt karto_analog VDD VSS VCM vbt vbn params: scale=1")
    text = text.replace("vbn karto_analog", "vbn karto_analog scale=2")
    after = cards(loops.break_loop(text, "sinkref"))
    header = ".subckt karto_analog VDD VSS VCM vbt vbn sinkref_driver sinkref_load params: scale=1"
    assert header.split() in after
    assert "xchip VDD 0 VCM vbt vbn sinkref_driver sinkref_load karto_analog scale=2".split() in after


def test_break_on_the_circuits():
    # the bias and top-level files as they are, with a bench instance on top
    text = "\n".join((ROOT / "circuits" / name).read_text()
                     for name in ("karto_sinkref.sp", "karto_bias.sp", "karto.sp"))
    text += "\nxchip VDD 0 INP INN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 TRIM3\n"
    text += "+ EN2 EN3 EN4 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 ATEST vcmfb vcmfb karto_analog\n"
    after = cards(loops.break_loop(text, "sinkref"))
    moved = [words[:6] for words in after if words[0] == "xa1"]
    assert moved == [["xa1", "da", "sinkref_load", "ta", "VSS", "sg13_lv_nmos"]]
    assert after[-1][-3:] == ["sinkref_driver", "sinkref_load", "karto_analog"]


def test_break_refuses_a_missing_device():
    with pytest.raises(BenchError, match="xa1"):
        loops.break_loop(SMALL.replace("xa1 ", "xa7 "), "sinkref")


def test_break_refuses_a_missing_subcircuit():
    with pytest.raises(BenchError, match="karto_sinkref"):
        loops.break_loop(SMALL.replace("karto_sinkref", "karto_other"), "sinkref")


def test_break_refuses_an_unknown_loop():
    with pytest.raises(BenchError, match="integrator"):
        loops.break_loop(SMALL, "integrator")


def test_break_refuses_a_gate_on_a_port():
    with pytest.raises(BenchError, match="port"):
        loops.break_loop(SMALL.replace("xa1  da   out", "xa1  da   vbn"), "sinkref")


def test_break_refuses_a_net_in_use():
    with pytest.raises(BenchError, match="sinkref_load"):
        loops.break_loop(SMALL.replace("xa9  dn", "xa9  sinkref_load"), "sinkref")


def test_break_refuses_two_paths_to_the_top():
    with pytest.raises(BenchError, match="2 times"):
        loops.break_loop(SMALL + "xtwin VDD 0 VCM vbt vbn karto_analog\n", "sinkref")


def test_break_refuses_a_subcircuit_off_the_top():
    with pytest.raises(BenchError, match="0 times"):
        loops.break_loop(SMALL.replace("xchip VDD 0 VCM vbt vbn karto_analog\n", ""), "sinkref")


# ------------------------------------------------------------------------------
# Loop gain through ngspice
# ------------------------------------------------------------------------------

# xa1 is a transconductor into 10 kOhm and 16 pF. A buffer drives out through
# 10 kOhm, and out sees 1 pF and the 20 kOhm input of xa1.
GM, R1, C1, ROUT, COUT, RIN = 1e-3, 10e3, 16e-12, 10e3, 1e-12, 20e3
TOY = f"""* toy loop
.subckt transconductor d g s b
gd d s g s {GM:g}
rin g s {RIN:g}
.ends transconductor
.subckt karto_sinkref VSS
xa1  da   out  VSS  VSS transconductor
r1   da   VSS  {R1:g}
c1   da   VSS  {C1:g}
ebuf mid  VSS  da   VSS 1
rout mid  out  {ROUT:g}
cout out  VSS  {COUT:g}
.ends karto_sinkref
xsr 0 karto_sinkref
"""


def toy_loop(freq):
    s = 2j * np.pi * freq
    first = GM * R1 / (1 + s * R1 * C1)
    shunt = 1 / (1 / RIN + s * COUT)
    return first * shunt / (ROUT + shunt)


def test_toy_loop_through_ngspice(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    folder = tmp_path / "run"
    deck = loops.break_loop(TOY, "sinkref") + "\n" + loops.injection("sinkref")
    spice.run(deck, folder, "loop", timeout=60)
    found = loops.figures(folder, "sinkref")

    freq = np.logspace(0, 9, 9001)
    ugf, margin = measure.unity_gain(freq, toy_loop(freq))
    assert found["ugf"] == pytest.approx(ugf / 1e6, rel=1e-3)
    assert found["pm"] == pytest.approx(margin, abs=0.05)
    assert found["gain"] == pytest.approx(20 * np.log10(abs(toy_loop(1.0))), abs=0.01)


def test_figures_need_both_runs(tmp_path):
    (tmp_path / "v.txt").write_text("1 1 0 1 1 0\n10 1 0 10 1 0\n")
    with pytest.raises(spice.SimulationError, match="i.txt"):
        loops.figures(tmp_path, "sinkref")
