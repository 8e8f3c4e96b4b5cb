#!/usr/bin/env python3
"""Result tables of the datasheet from the spec folder of one signoff run.

    python3 doc/datasheet_tables.py [RUN] [--schematic SIM_VALUES ...] [--model-corners C,...] [--out FILE]

RUN is the spec folder of a whole run (default build/signoff/korrmac/spec). Reads its
values.csv and, for the model table, model/CORNER/model_parameters.json and
model/CORNER/command.log. Each SIM_VALUES is the values.csv of a `signoff sim --schematic`
run, shown on its own line under the row that it repeats. Writes the generated file
doc/datasheet_tables.rst, which the datasheet includes.
"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "model"))

import korrmac  # noqa: E402
import results  # noqa: E402

TYPICAL = "tt_027C_1v80"

# figures printed by model/bench.py
PRINTED = {
    "delta_mv": ("model against transistors at vint, largest difference", "mV"),
    "error_mv": ("accumulation error of the model", "mV"),
    "ota_gain_db": ("OTA gain in the model", "dB"),
    "ota_offset_uv": ("OTA systematic offset in the model", "uV"),
    "gain_term_mv": ("finite-gain part of the +0.4 V frame", "mV"),
    "offset_gain": ("offset gain, vint over OTA offset", ""),
    "noise_ktc_uv": ("kT/C noise at vint", "uVrms"),
    "noise_ota_uv": ("OTA noise at vint", "uVrms"),
    "noise_uv": ("total noise at vint", "uVrms"),
    "az_delta_mv": ("model against transistors at vint with az high, largest difference", "mV"),
    "az_frame_error_mv": ("accumulation error on transistors with az high", "mV"),
    "az_residual_uv": ("residual input offset with az high, no mismatch", "uV"),
    "az_residual_fraction": ("share of the offset left by the az loop", ""),
    "az_offset_gain": ("offset gain with az high, vint over OTA offset", ""),
}


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_printed(path):
    """Figures printed by model/bench.py, lines of the form `name = number`."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}: {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {name} is not finite")
            found[name] = value
    missing = [name for name in PRINTED if name not in found]
    if missing:
        raise ValueError(f"{path}: model figures not printed: {', '.join(missing)}")
    return found


def read_model(run, corner):
    folder = run / "model" / corner
    parameters = korrmac.load(folder / "model_parameters.json")
    if parameters.corner != corner:
        raise ValueError(f"{folder}: parameters of {parameters.corner}, not {corner}")
    return parameters, read_printed(folder / "command.log")


def missing_values(rows, values, corners):
    return [f"{row['name']} at {corner}" for row in rows
            for corner in row.get("corners", corners) if corner not in values.get(row["name"], {})]


def list_table(title, header, body, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for cells in [header] + body:
        for k, cell in enumerate(cells):
            bullet = "   * -" if k == 0 else "     -"
            lines.append(f"{bullet} {cell}" if cell else bullet)
    return lines


def spec_table(title, rows, values, schematic, corners, with_core):
    body = []
    for row in rows:
        found = values[row["name"]]
        shown, verdicts, missing = results.cells(row, found, corners)
        netlist = results.netlist_text(row, {netlist for _, netlist, _ in found.values()}, with_core)
        body.append([f"``{row['name']}``", results.limit_text(row), *shown,
                     netlist + results.row_note(row, found), results.status(row, verdicts, missing, set())])
        if row["name"] in schematic:
            judged = row.get("corners", corners)
            found = {c: v for c, v in schematic[row["name"]].items() if c in judged}
            shown, verdicts, missing = results.cells(row, found, corners)
            body.append(["schematic", "", *shown, "schematic" + results.row_note(row, found),
                         results.status(row, verdicts, missing, set()) + " on the schematic"])
    return list_table(title, ["row", "limit", *corners, "netlist", "status"], body)


def model_table(models, values, corners):
    def printed(key):
        return lambda corner: models[corner][1][key]

    def charge(read):
        return lambda corner: 1e15 * read(models[corner][0])

    lines = [(*PRINTED[key], printed(key)) for key in ("delta_mv", "error_mv")]
    lines.append(("accumulation error on transistors (``accumulation_error``)", "mV",
                  lambda corner: values["accumulation_error"][corner][0]))
    lines += [(*PRINTED[key], printed(key)) for key in ("ota_gain_db", "gain_term_mv", "ota_offset_uv")]
    lines.append(("first-tap charge, positive code", "fC", charge(lambda p: p.first_tap_charge_c["+"])))
    lines.append(("first-tap charge, negative code", "fC", charge(lambda p: p.first_tap_charge_c["-"])))
    lines.append(("later-tap charge, positive code", "fC", charge(lambda p: p.tap_charge_c["+"])))
    lines.append(("later-tap charge, negative code", "fC", charge(lambda p: p.tap_charge_c["-"])))
    lines.append(("reset charge", "fC", charge(lambda p: p.reset_charge_c)))
    lines += [(*PRINTED[key], printed(key)) for key in ("offset_gain", "noise_ktc_uv", "noise_ota_uv", "noise_uv")]
    lines += [(*PRINTED[key], printed(key)) for key in ("az_delta_mv", "az_frame_error_mv", "az_residual_uv",
                                                         "az_residual_fraction", "az_offset_gain")]
    lines.append(("first-tap charge with az high, positive code", "fC", charge(lambda p: p.az_first_tap_charge_c["+"])))
    lines.append(("first-tap charge with az high, negative code", "fC", charge(lambda p: p.az_first_tap_charge_c["-"])))
    lines.append(("later-tap charge with az high, positive code", "fC", charge(lambda p: p.az_tap_charge_c["+"])))
    lines.append(("later-tap charge with az high, negative code", "fC", charge(lambda p: p.az_tap_charge_c["-"])))
    lines.append(("reset charge with az high", "fC", charge(lambda p: p.az_reset_charge_c)))
    body = [[quantity, unit, *[f"{read(corner):.4g}" for corner in corners]] for quantity, unit, read in lines]
    return list_table("Charge model of the integrator", ["quantity", "unit", *corners], body)


def mismatch_text(models, values):
    offset_gain = models[TYPICAL][1]["offset_gain"]
    sigma, _, _ = values["ota_offset"][TYPICAL]
    measured, _, note = values["frame_mismatch"][TYPICAL]
    samples = f" ({note})" if note else ""
    az_gain = models[TYPICAL][1]["az_offset_gain"]
    measured_az, _, note_az = values["az_frame_mismatch"][TYPICAL]
    samples_az = f" ({note_az})" if note_az else ""
    return [f"The model predicts a spread of the frame error of {offset_gain * sigma:.3g} mV at {TYPICAL}. "
            f"This is the offset gain of the model ({offset_gain:.4g}) times the OTA offset sigma of row "
            f"``ota_offset`` ({sigma:.4g} mV), and it is a prediction, not a simulation. "
            f"The mismatch frames of row ``frame_mismatch`` give {measured:.4g} mV{samples}.",
            "",
            f"With az high the model predicts {az_gain * sigma:.3g} mV from the offset alone, its offset gain in "
            f"the mode ({az_gain:.4g}) times the same offset sigma. The mismatch frames of row "
            f"``az_frame_mismatch`` give {measured_az:.4g} mV{samples_az}, which also holds the capacitors', "
            f"switches' and latch's own mismatch that the model leaves out."]


def document(run, schematic_paths, model_corners):
    values_path = run / "values.csv"
    values = results.read_values(values_path)
    schematic = {}
    for path in schematic_paths:
        for name, found in results.read_values(path).items():
            schematic.setdefault(name, {}).update(found)
    config = results.configuration(results.CONFIG)
    rows, corners = config["rows"], config["corners"]
    with_core = results.benches_with_core(config["benches"])

    missing = missing_values(rows, values, corners)
    if missing:
        raise ValueError(f"{values_path}: no value for " + ", ".join(missing))
    unknown = [c for c in model_corners if c not in corners]
    if unknown or TYPICAL not in model_corners:
        raise ValueError(f"model corners must be corners of the configuration and include {TYPICAL}")
    models = {corner: read_model(run, corner) for corner in model_corners}

    lines = [f".. generated by doc/datasheet_tables.py from {shown_path(values_path)}; do not edit"]
    if schematic_paths:
        lines.append(".. schematic lines from " + ", ".join(shown_path(p) for p in schematic_paths))
    lines.append("")
    lines += spec_table("Rows of the specification", [r for r in rows if r["locked"]],
                        values, schematic, corners, with_core)
    lines.append("")
    lines += spec_table("Rows of the project's own configuration", [r for r in rows if not r["locked"]],
                        values, schematic, corners, with_core)
    lines.append("")
    lines += model_table(models, values, model_corners)
    lines.append("")
    lines += mismatch_text(models, values)
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "korrmac" / "spec")
    parser.add_argument("--schematic", type=Path, nargs="*", default=[])
    parser.add_argument("--model-corners", help="corners of the model table, with commas (default every corner)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_tables.rst")
    args = parser.parse_args(argv)

    corners = results.configuration(results.CONFIG)["corners"]
    model_corners = args.model_corners.split(",") if args.model_corners else corners
    try:
        text = document(args.run, args.schematic, model_corners)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"error: missing entry {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
