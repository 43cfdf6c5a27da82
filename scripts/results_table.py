#!/usr/bin/env python3
"""Write the table of results into README.md and doc/datasheet.rst from a signoff run.

usage: scripts/results_table.py RUN_ROOT LABEL
RUN_ROOT holds the run folders tac, tac_core, tac_ramp, tac_spad_fe and tac_pair (build/signoff), LABEL names the run.
Each table holds the rows of the limits file and then those of the configuration itself, and replaces what lies
between its marker lines in both files, so the two always agree.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = (("tac", "signoff/tac.limits.toml"), ("tac_core", "signoff/tac_core.limits.toml"),
                  ("tac_ramp", "signoff/tac_ramp.limits.toml"), ("tac_spad_fe", "signoff/tac_spad_fe.limits.toml"))
PAIR_CONFIGURATIONS = (("tac_pair", "signoff/tac_pair.limits.toml"),)

# what each row's figure is simulated on, where it is not the usual mix
SOURCE = {
    "model_agreement": "model against extracted core and ramp",
    "resolution_1m": "model",
    "logic_bench": "RTL and mapped gates, Icarus",
    "logic_unknown": "RTL and mapped gates, Icarus",
    "flow_violations": "routed sequencer, OpenROAD",
    "flow_slack_slow": "routed sequencer, OpenROAD",
    "flow_slack_fast": "routed sequencer, OpenROAD",
    "droop_core": "extracted core, other blocks schematic",
    "ramp_min_step": "extracted ramp, other blocks schematic",
    "fe_function": "extracted front end",
    "fe_busy_at_arm": "extracted front end",
    "ambient_function": "extracted core, ramp and front end, other blocks schematic",
    "function_typical": "extracted core, ramp and front end, other blocks schematic",
    "function": "extracted core, ramp and front end, other blocks schematic",
    "power": "extracted core, ramp and front end, sequencer as mapped, other blocks schematic",
    "power_routed": "extracted core, ramp and front end, sequencer as routed with its wiring, other blocks schematic",
    "power_frame": "extracted core, ramp and front end, sequencer as routed with its wiring, other blocks schematic",
    "pair_log_deviation": "extracted ramp and both cores, other blocks schematic",
    "pair_log_min_step": "extracted ramp and both cores, other blocks schematic",
    "pair_function_typical": "extracted ramp, both cores and both front ends, other blocks schematic",
    "pair_function": "extracted ramp, both cores and both front ends, other blocks schematic",
    "pair_power": "extracted ramp, both cores and both front ends, other blocks schematic",
    "hist_bench": "RTL and mapped gates, Icarus",
    "hist_unknown": "RTL and mapped gates, Icarus",
    "hist_flow_violations": "routed readout, OpenROAD",
    "hist_slack_slow": "routed readout, OpenROAD",
    "hist_slack_fast": "routed readout, OpenROAD",
}
USUAL = "extracted core and ramp, other blocks schematic"

# conditions that hold a row's figure, written beside it
CONDITION = {
    "log_deviation": "photon 1.7 ns after its step line's edge",
    "pair_log_deviation": "photon 1.7 ns after its step line's edge",
}

# rows whose bench has no process corner, where signoff files the figure under tt
WHERE = {
    "logic_bench": "no corner",
    "logic_unknown": "no corner",
    "flow_violations": "routed layout",
    "flow_slack_slow": "ss, 1.60 V, -40 C Liberty",
    "flow_slack_fast": "ff, 1.95 V, 100 C Liberty",
    "hist_bench": "no corner",
    "hist_unknown": "no corner",
    "hist_flow_violations": "routed layout",
    "hist_slack_slow": "ss, 1.60 V, -40 C Liberty",
    "hist_slack_fast": "ff, 1.95 V, 100 C Liberty",
}

README_MARKS = ("<!-- results table: scripts/results_table.py -->", "<!-- end of results table -->")
RST_MARKS = (".. results table: scripts/results_table.py", ".. end of results table")
PAIR_README_MARKS = ("<!-- pair results table: scripts/results_table.py -->", "<!-- end of pair results table -->")
PAIR_RST_MARKS = (".. pair results table: scripts/results_table.py", ".. end of pair results table")


def number(text):
    value = float(text)
    return f"{value:.4g}" if value != 0 else "0"


def rows(run_root, configurations):
    table = []
    for name, limits_path in configurations:
        specs = tomllib.loads((ROOT / limits_path).read_text())["spec"]
        specs += tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text()).get("spec", [])
        values_path = Path(run_root) / name / "spec" / "values.csv"
        try:
            with open(values_path, newline="") as handle:
                values = list(csv.DictReader(handle))
        except OSError as error:
            sys.exit(f"results_table: {error}")
        for spec in specs:
            found = [row for row in values if row["row"] == spec["name"]]
            unit = spec.get("unit", "")
            if "max" in spec:
                limit = f"at most {spec['max']:g} {unit}".strip()
                worst = max(found, key=lambda row: float(row["value"]), default=None)
                met = worst is not None and float(worst["value"]) <= spec["max"]
            else:
                limit = f"at least {spec['min']:g} {unit}".strip()
                worst = min(found, key=lambda row: float(row["value"]), default=None)
                met = worst is not None and float(worst["value"]) >= spec["min"]
            if worst is None:
                status = "not measured"
                figure = where = ""
            else:
                status = "met" if met else "missed"
                figure = f"{number(worst['value'])} {unit}".strip()
                where = WHERE.get(spec["name"], worst["where"])
            if spec.get("stretch"):
                status += " (stretch)"
            source = SOURCE.get(spec["name"], USUAL)
            if spec["name"] in CONDITION:
                source += ", " + CONDITION[spec["name"]]
            table.append((spec["about"], limit, figure, where, source, status))
    return table


def markdown(table):
    lines = ["| Row | Limit | Worst | Where | Simulated on | Status |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in table]
    return "\n".join(lines)


def restructured(table):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 40 12 12 12 16 8", ""]
    for row in [("Row", "Limit", "Worst", "Where", "Simulated on", "Status")] + table:
        lines.append("   * - " + row[0])
        lines += [f"     - {field}" for field in row[1:]]
    return "\n".join(lines)


def replace(path, marks, body):
    text = path.read_text()
    pattern = re.compile(re.escape(marks[0]) + r".*?" + re.escape(marks[1]), re.DOTALL)
    if not pattern.search(text):
        sys.exit(f"results_table: no markers in {path}")
    path.write_text(pattern.sub(lambda _: marks[0] + "\n\n" + body + "\n\n" + marks[1], text))


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    label = sys.argv[2]
    for configurations, readme_marks, rst_marks in ((CONFIGURATIONS, README_MARKS, RST_MARKS),
                                                    (PAIR_CONFIGURATIONS, PAIR_README_MARKS, PAIR_RST_MARKS)):
        table = rows(sys.argv[1], configurations)
        replace(ROOT / "README.md", readme_marks, f"Figures from {label}.\n\n" + markdown(table))
        replace(ROOT / "doc" / "datasheet.rst", rst_marks, f"Figures from {label}.\n\n" + restructured(table))


if __name__ == "__main__":
    main()
