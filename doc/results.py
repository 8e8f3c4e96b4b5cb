#!/usr/bin/env python3
"""Result tables of the README from the values.csv files of signoff runs.

    python3 doc/results.py RUN_VALUES [--schematic SIM_VALUES ...]

RUN_VALUES is build/signoff/korrmac/spec/values.csv of a whole run; each SIM_VALUES
is the values.csv of a `signoff sim --schematic` run, printed on its own line
under the row that it repeats.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "korrmac.toml"
PENDING = ROOT / "signoff" / "pending"

# design targets of the plan's budgets
TARGETS = {"ota_gain": "72", "integrator_pm": "65", "accumulation_error": "4"}


def configuration(path):
    """Rows, corners and benches of a configuration and its includes; a row of a
    locked limits file is marked locked."""
    config = tomllib.loads(path.read_text())
    merged = configuration(ROOT / config["include"]) if "include" in config \
        else {"rows": [], "corners": [], "benches": []}
    locked = path.name.endswith(".limits.toml")
    merged["rows"] += [dict(spec, locked=locked) for spec in config.get("spec", [])]
    merged["corners"] += [corner["name"] for corner in config.get("corner", [])]
    merged["benches"] += config.get("bench", [])
    return merged


def benches_with_core(benches):
    """Benches whose deck includes the drawn core, or whose command lists it among its cells,
    which signoff then takes from its layout."""
    return {bench["name"] for bench in benches
            if "deck" in bench and "blocks/korrmac_core.spice" in (ROOT / bench["deck"]).read_text()
            or "korrmac_core" in bench.get("cell", [])}


def pending_rows():
    return {line.split()[0].split(":")[-1] for line in PENDING.read_text().splitlines()
            if line.startswith("korrmac:spec:")}


# command benches that simulate no analog netlist
LOGIC_BENCHES = {"logic": "RTL in Icarus", "flow": "routed sky130hd cells"}


def netlist_text(row, netlists, with_core):
    if not netlists:
        return "none"
    if row["figure"].split(".")[0] in LOGIC_BENCHES:
        return LOGIC_BENCHES[row["figure"].split(".")[0]]
    if netlists == {"configured"} or row["figure"].split(".")[0] not in with_core:
        return " and ".join(sorted(netlists)).replace("configured", "extracted core")
    return "extracted core, other blocks schematic"


def margin(row, value):
    """Distance of a value inside its row's limits, negative outside."""
    return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)


def read_values(path):
    """{row: {corner: (value, netlist, note)}} from one values.csv. The note holds the samples
    and any bench parameter that the row sets, such as a source impedance. A row that holds
    every mismatch sample on its own line keeps the sample nearest its limit."""
    limits = {row["name"]: row for row in configuration(CONFIG)["rows"]}
    values = {}
    counts = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a signoff values.csv")
        for line in reader:
            place, _, samples = line["where"].partition(", ")
            corner, *settings = place.split()
            value = float(line["value"])
            if len(settings) == 2 and settings[0] == "sample":
                counts[line["row"], corner] = counts.get((line["row"], corner), 0) + 1
                count = counts[line["row"], corner]
                kept = values.get(line["row"], {}).get(corner)
                row = limits.get(line["row"], {})
                if kept is not None and margin(row, kept[0]) <= margin(row, value):
                    value = kept[0]
                values.setdefault(line["row"], {})[corner] = (value, line["netlist"], f"worst of {count} samples")
                continue
            note = ", ".join(settings + ([samples] if samples else []))
            values.setdefault(line["row"], {})[corner] = (value, line["netlist"], note)
    return values


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"≥ {row['min']}{unit}"
    return f"≤ {row['max']}{unit}"


def holds(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def cells(row, found, corners):
    judged = row.get("corners", corners)
    return [f"{found[c][0]:.4g}" if c in found else "" for c in corners], \
        [holds(row, found[c][0]) for c in judged if c in found], \
        [c for c in judged if c not in found]


def status(row, verdicts, missing, pending):
    kind = "stretch " if row.get("stretch") else ""
    if missing and not verdicts and row["name"] in pending:
        return "not built, pending"
    if missing:
        return "not run at " + ", ".join(missing)
    return kind + ("met" if all(verdicts) else "missed")


# the deck setting that a row's figure holds at only, though the row does not set it:
# the latch's trip point follows its input common mode, and the latch deck holds vth at 1.0 V
HELD_AT = {"latch_trip": "vth = 1.0 V"}


def row_note(row, found):
    """The setting the row's figure holds at, then its samples and bench parameters, in brackets."""
    notes = [HELD_AT[row["name"]]] if row["name"] in HELD_AT else []
    notes += sorted({note for _, _, note in found.values() if note})
    return f" ({'; '.join(notes)})" if notes else ""


def table(rows, values, schematic, corners, with_core=frozenset(), pending=frozenset()):
    lines = ["| row | limit | target | " + " | ".join(corners) + " | netlist | status |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        found = values.get(row["name"], {})
        shown, verdicts, missing = cells(row, found, corners)
        netlist = netlist_text(row, {netlist for _, netlist, _ in found.values()}, with_core)
        netlist += row_note(row, found)
        lines.append(f"| {row['name']} | {limit_text(row)} | {TARGETS.get(row['name'], '')} | "
                     + " | ".join(shown) + f" | {netlist} | {status(row, verdicts, missing, pending)} |")
        if row["name"] in schematic:
            judged = row.get("corners", corners)
            found = {c: v for c, v in schematic[row["name"]].items() if c in judged}
            shown, verdicts, missing = cells(row, found, corners)
            lines.append(f"| {row['name']}, schematic | | | " + " | ".join(shown)
                         + f" | schematic{row_note(row, found)} | {status(row, verdicts, missing, pending)} on the schematic |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_values", type=Path)
    parser.add_argument("--schematic", type=Path, nargs="*", default=[])
    args = parser.parse_args(argv)

    values = read_values(args.run_values)
    schematic = {}
    for path in args.schematic:
        for name, found in read_values(path).items():
            schematic.setdefault(name, {}).update(found)
    config = configuration(CONFIG)
    rows, corners = config["rows"], config["corners"]
    context = dict(with_core=benches_with_core(config["benches"]), pending=pending_rows())
    print("Rows of the specification:\n")
    print(table([r for r in rows if r["locked"]], values, schematic, corners, **context))
    print("\nRows of the project's own configuration:\n")
    print(table([r for r in rows if not r["locked"]], values, schematic, corners, **context))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
