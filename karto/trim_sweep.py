# ------------------------------------------------------------------------------
# trim_sweep.py    The tester's trim procedure on the model
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

from karto import bench, measure, model

OSDI = bench.ROOT / "build" / "karto_ota.osdi"

# rppd sheet resistance relative to the kit's typical value
SHEETS = tuple(float(s) for s in np.round(np.arange(0.80, 1.2001, 0.05), 2))


def _init(folder):
    """A run folder whose .spiceinit loads the compiled model, as the sign-off tool's does."""
    if not OSDI.is_file():
        raise model.ModelError(f"{OSDI} is missing; run make build")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder


def procedure(folder, card, sheet, vdd):
    """Code chosen on the model at one sheet resistance, and GBW in mode 11 with it.

    Returns (code, gbw_mhz, note); code and gbw_mhz are None where the
    procedure fails, and note says why.
    """
    folder = Path(folder)
    readings = model.model_itest(_init(folder / "itest"), model.tester_card(card, sheet), bench.TRIM_VDD)
    try:
        code = measure.select_trim(range(16), readings, bench.TRIM_TARGET_A, bench.TRIM_STEP)
    except measure.MeasurementError as error:
        return None, None, f"trim fails: {error}"
    found = model.model_mode(_init(folder / "ac11"), model.swept_card(card, sheet), code, "11", vdd)
    return code, found["gbw"], ""


def kit_sheet(res):
    """rppd sheet resistance of a resistor corner (typ, bcs or wcs) over the typical one."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"
    if not library.is_file():
        raise model.ModelError(f"{library} is missing")
    text = library.read_text()

    def sheet(name):
        block = re.search(rf"(?ims)^\.lib\s+res_{name}\s*$(.*?)^\.endl", text)
        value = re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", block.group(1)) if block else None
        if not value:
            raise model.ModelError(f"no rsh_rppd for res_{name} in {library}")
        return float(value.group(1))

    return sheet(res) / sheet("typ")


def sweep(folder, card, vdd, sheets=SHEETS, corner_sheet=1.0):
    """The procedure at every sheet resistance, as rows of (sheet, code, gbw_mhz, note).

    The sheets are relative to the kit's typical value, and the model's
    parameters were taken at a corner whose own rppd sheet is corner_sheet.
    """
    rows = []
    for sheet in sheets:
        code, gbw, note = procedure(Path(folder) / f"sheet_{sheet:.2f}", card, sheet / corner_sheet, vdd)
        rows.append((sheet, code, gbw, note))
    return rows
