# ------------------------------------------------------------------------------
# results_table.py    Results table of the README from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "karto.limits.toml"
VALUES  = ROOT / "build" / "signoff" / "karto" / "spec" / "values.csv"
README  = ROOT / "README.md"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
CONFIG  = ROOT / "signoff" / "karto.toml"
BEGIN   = "<!-- results: begin -->"
END     = "<!-- results: end -->"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def figure(value):
    number = float(value)
    return f"{number:.4g}" if abs(number) < 1000 else f"{number:.0f}"


def holds(row, number):
    return row.get("min", -float("inf")) <= number <= row.get("max", float("inf"))


def core_drawn():
    """Whether the benches simulate the core's extraction."""
    cells = tomllib.loads(CONFIG.read_text()).get("cell", [])
    return any(cell.get("name") == "karto_core" and cell.get("layout") for cell in cells)


# benches whose decks hold the core; startup holds the bias alone
CORE_BENCHES = {"ac", "settle", "supply", "swing", "whole", "offset", "loops"}


# benches that simulate no netlist of the amplifier
OWN_SOURCES = {"logic": "RTL in Icarus", "flow": "routed register"}


def source_text(row, netlists, drawn):
    if not netlists:
        return "not built"
    bench = row["figure"].split(".")[0]
    if bench in OWN_SOURCES and netlists == {"configured"}:
        return OWN_SOURCES[bench]
    if drawn and bench in CORE_BENCHES and netlists == {"schematic"}:
        return "extracted core"
    if drawn and bench == "model" and netlists == {"schematic"}:
        return "model against extracted core"
    return ", ".join(sorted(netlists))


def table(run_name, values):
    # the specification's rows, then the project's own
    rows = tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(CONFIG.read_text()).get("spec", [])
    drawn = core_drawn()
    found = {}
    with values.open(newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split(",")[0].strip()

            # a row held in every sample shows its sample furthest from zero
            if " sample " in where:
                where = where.split(" sample ")[0]
                kept = found.get((record["row"], where))
                if kept and abs(float(kept[0])) >= abs(float(record["value"])):
                    continue
                found[(record["row"], where)] = (record["value"], record["netlist"], "")
                continue

            # a row run at other conditions names them after the corner
            corner, _, condition = where.partition(" ")
            found[(record["row"], corner)] = (record["value"], record["netlist"], condition)

    lines = [
        BEGIN,
        f"Written by scripts/results_table.py from {run_name}; edit the script, not this table.",
        "",
        "| Row | Figure | Limit | Unit | " + " | ".join(CORNERS) + " | From | Status |",
        "|-----|--------|-------|------|" + "----|" * len(CORNERS) + "------|--------|",
    ]
    for row in rows:
        # mismatch rows run at the typical corner only
        named = row.get("corners", ["tt"] if "samples" in row else CORNERS)
        cells, sources, numbers = [], set(), []
        for corner in CORNERS:
            value = found.get((row["name"], corner))
            if value and value[0]:
                cells.append(figure(value[0]) + (f" at {value[2]}" if value[2] else ""))
                sources.add(value[1])
                numbers.append(float(value[0]))
            elif corner not in named:
                cells.append("")
            else:
                cells.append("not run")
        source = source_text(row, sources, drawn)
        if "not run" in cells:
            status = "open"
        else:
            status = "met" if all(holds(row, number) for number in numbers) else "missed"
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | "
                     f"{' | '.join(cells)} | {source} | {status} |")
    lines.append(END)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the README results table")
    parser.add_argument("run", help="the run that made the figures, as it should be named")
    parser.add_argument("--values", type=Path, default=VALUES, help="values.csv of that run")
    options = parser.parse_args(argv)
    if not options.values.is_file():
        sys.exit(f"{options.values} is missing: run signoff first")
    text = README.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit("README has no results markers")
    README.write_text(pattern.sub(lambda _: table(options.run, options.values), text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
