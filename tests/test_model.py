# ------------------------------------------------------------------------------
# test_model.py    Model parameter extraction and the compiled model
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from karto import measure, model, trim_sweep

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "karto_ota.osdi"

FREQ = np.logspace(2, np.log10(3e9), 300)


def write_complex(path, vectors):
    """An ngspice wrdata file of complex vectors: freq re im for each."""
    columns = []
    for vector in vectors:
        columns += [FREQ, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def model_folder(tmp_path, name):
    """A run folder whose .spiceinit loads the compiled model, as the trim sweep's do."""
    return trim_sweep._init(tmp_path / name)


NOMINAL = {
    "gm0": 150e-6, "gout0": 0.25e-6, "fp2": 300e6, "iunit": 47e-6, "ishared": 100e-6,
    "cout": 0.18e-12, "cin": 0.28e-12, "cm_gain": 25.0, "cm_ugf": 0.7e6, "cload_ref": 1e-12,
    "itest_ref": 5e-6, "code_ref": 8, "r_high": 1e3, "r_fixed": 9e3, "r_lsb": 290.0,
    "alpha": 1.4, "k_gm": 0.7, "k_gout": 0.9, "k_fp2": 0.5, "k_idd": 1.0,
}


def expected_gbw(n, gm, gout, cout, fp2, cload=1e-12):
    """Unity-gain frequency of n gm / (n gout + s C) / (1 + s / wp2), by bisection."""
    def gain(f):
        s = 2j * math.pi * f
        return abs(n * gm / (n * gout + s * (cout + cload)) / (1 + s / (2 * math.pi * fp2)))
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    return low


# ------------------------------------------------------------------------------
# Extraction from block runs
# ------------------------------------------------------------------------------

def test_unit_figures_read_a_single_pole(tmp_path):
    gm0, fp2, cin = 154e-6, 290e6, 0.28e-12
    s = 2j * np.pi * FREQ
    gm = gm0 / (1 + s / (2 * np.pi * fp2))
    i_in = -0.5 * s * cin
    write_complex(tmp_path / "gm.txt", [gm / 2, -gm / 2, i_in])
    found = model.unit_figures(tmp_path)
    assert found["gm0"] == pytest.approx(gm0, rel=1e-4)
    assert found["fp2"] == pytest.approx(fp2, rel=1e-3)
    assert found["cin"] == pytest.approx(cin, rel=1e-3)


def test_unit_figures_refuse_an_inverted_transconductance(tmp_path):
    gm = -150e-6 * np.ones_like(FREQ, dtype=complex)
    write_complex(tmp_path / "gm.txt", [gm / 2, -gm / 2, 0 * gm])
    with pytest.raises(model.ModelError):
        model.unit_figures(tmp_path)


def test_admittance_figures_take_the_bench_load_off(tmp_path):
    gout, cout = 0.22e-6, 0.181e-12
    s = 2j * np.pi * FREQ
    vd = 1 / (gout + s * (cout + 1e-12))
    write_complex(tmp_path / "y.txt", [vd])
    found = model.admittance_figures(tmp_path)
    assert found["gout"] == pytest.approx(gout, rel=1e-3)
    assert found["cout"] == pytest.approx(cout, rel=1e-3)


def test_itest_exponent_from_sixteen_codes():
    resistor = {"r_high": 1e3, "r_fixed": 9e3, "r_segments": 15 * 290.0}
    r = 1e3 + 9e3 + (15 - np.arange(16)) * 290.0
    readings = 5e-6 * (r[8] / r) ** 1.43
    alpha, resistance = model.fit_itest(readings, resistor)
    assert alpha == pytest.approx(1.43, rel=1e-6)
    assert resistance == pytest.approx(r)


def test_exponent_known_answer_and_refusals():
    assert model.exponent(2.0 ** 0.7, 1.0, 2.0) == pytest.approx(0.7)
    with pytest.raises(model.ModelError):
        model.exponent(1.0, 1.0, 1.0)
    with pytest.raises(model.ModelError):
        model.exponent(-1.0, 1.0, 2.0)


def test_units_on_follows_the_mode_bits():
    assert [model.units_on(mode) for mode in ("00", "01", "10", "11")] == [1, 2, 3, 4]


def test_model_card_lists_every_parameter():
    card = model.model_card(NOMINAL)
    assert card.splitlines()[0] == ".model karto_model karto_ota"
    assert len(card.splitlines()) == len(NOMINAL) + 1
    assert "+ code_ref  = 8" in card


# ------------------------------------------------------------------------------
# The compiled model in ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["00", "01", "10", "11"])
def test_model_gbw_follows_its_equations(tmp_path, mode):
    card = model.model_card(NOMINAL)
    found = model.model_mode(model_folder(tmp_path, mode), card, 8, mode, 1.2)
    n = model.units_on(mode)
    expected = expected_gbw(n, NOMINAL["gm0"], NOMINAL["gout0"], NOMINAL["cout"], NOMINAL["fp2"])
    assert found["gbw"] == pytest.approx(expected / 1e6, rel=5e-3)
    assert found["gain"] == pytest.approx(20 * math.log10(NOMINAL["gm0"] / NOMINAL["gout0"]), abs=0.05)
    idd = NOMINAL["ishared"] + n * NOMINAL["iunit"]
    assert found["idd"] == pytest.approx(idd * 1e6, rel=1e-6)


def test_model_itest_follows_the_trim_resistor(tmp_path):
    card = model.tester_card(model.model_card(NOMINAL), sheet=1.1)
    readings = model.model_itest(model_folder(tmp_path, "itest"), card, 1.2)
    r = NOMINAL["r_high"] + NOMINAL["r_fixed"] + (15 - np.arange(16)) * NOMINAL["r_lsb"]
    r_swept = NOMINAL["r_high"] + 1.1 * (NOMINAL["r_fixed"] + (15 - np.arange(16)) * NOMINAL["r_lsb"])
    expected = NOMINAL["itest_ref"] * (r[8] / r_swept) ** NOMINAL["alpha"]
    # 100 Ohm from the SMU and 1 TOhm on ATEST move the reading by far less
    assert readings == pytest.approx(list(expected), rel=1e-4)


def test_procedure_on_the_model_picks_the_nominal_code(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_sweep, "OSDI", OSDI)
    card = model.model_card(NOMINAL | {"itest_ref": 4.98e-6})
    code, gbw, note = trim_sweep.procedure(tmp_path, card, 1.0, 1.2)
    assert (code, note) == (8, "")
    assert gbw == pytest.approx(expected_gbw(4, 150e-6, 0.25e-6, 0.18e-12, 300e6) / 1e6, rel=5e-3)


def test_procedure_on_the_model_fails_out_of_range(tmp_path):
    card = model.model_card(NOMINAL | {"itest_ref": 10e-6})
    code, gbw, note = trim_sweep.procedure(tmp_path, card, 1.0, 1.2)
    assert code is None and gbw is None
    assert note.startswith("trim fails: target")



def test_model_cm_loop_has_its_gain_and_crossover(tmp_path):
    folder = model_folder(tmp_path, "cm")
    deck = f"""* model CM loop
{model.model_card(NOMINAL)}
vdd VDD 0 1.2
vvcm VCM 0 dc 0.6 ac 1
cloadp OUTP 0 1p
cloadn OUTN 0 1p
rinp INP VCM 1k
rinn INN VCM 1k
rmeter ATEST 0 1e9
{model.model_pins(8, "00", 1.2)}
{model.model_instance()}
.control
op
ac dec 50 1k 1G
wrdata cm.txt v(OUTP)
.endc
.end
"""
    from karto import spice
    spice.run(deck, folder, "cm")
    freq, data = spice.read_wrdata(folder / "cm.txt", ["v(outp)"])
    closed = data["v(outp)"]
    loop = closed / (1 - closed)
    ugf, _ = measure.unity_gain(freq, loop)
    assert abs(loop[0]) == pytest.approx(NOMINAL["cm_gain"], rel=1e-3)
    assert ugf == pytest.approx(NOMINAL["cm_ugf"], rel=0.01)
