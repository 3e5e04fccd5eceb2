#!/usr/bin/env python3
"""Simulate the ebufn_2 Z points that a signoff arcs report failed, with the load index as the
external capacitor, the way the signoff decks load Z.

usage: index_as_load.py RUN REPORT.json VIEW

RUN names the zapcorn run whose circuit of ebufn_2 in VIEW is reused (build/runs/RUN). Each delay,
slew or energy item of Z in the report's arcs check that failed is run through `zapcorn worker`
with the capacitance written on Z set to zero, so the ideal capacitor equals the index, and the
worker's figure is printed beside signoff's and the table's.
"""

import json
import re
import subprocess
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__ebufn_2"
SETTLE = 10e-9

TIMING = re.compile(
    r"the table gives ([-\d.]+) ps at slew ([\d.]+) ps \(.*?\), load ([\d.]+) fF(?:, Z starting at [\d.]+ V)?; ngspice ([-\d.]+) ps"
)
ENERGY = re.compile(r"is ([-\d.]+) fJ at slew ([\d.]+) ps, load ([\d.]+) fF; in ngspice the supplies give ([-\d.]+) fJ")


def fail(message):
    sys.exit(f"index_as_load: {message}")


def circuit_of(run, view):
    for path in sorted(Path("build/runs", run).glob("w*/circuit.json")):
        circuit = json.loads(path.read_text())
        if circuit["view"] == view and circuit["cell"] == CELL:
            return circuit
    fail(f"run {run} has no {view} circuit of {CELL}")


def items_of(report):
    checks = json.loads(Path(report).read_text())["checks"]
    if "arcs" not in checks:
        fail(f"{report} has no arcs check")
    for item in checks["arcs"]["items"]:
        name = item["name"]
        if item["status"] != "fail" or not name.startswith(CELL) or not re.search(r"/(delay|slew|energy)/(A-Z|TE_B-Z|Z)", name):
            continue
        yield name, item["text"]


def job(index, name, text):
    kind = name.split("/")[2]
    if kind == "energy":
        found = ENERGY.search(text)
        if not found:
            fail(f"cannot read {name}: {text}")
        table, slew_ps, load_ff, signoff = map(float, found.groups())
        arc, edge = "A-Z", "rise"
    else:
        found = TIMING.search(text)
        if not found:
            fail(f"cannot read {name}: {text}")
        table, slew_ps, load_ff, signoff = map(float, found.groups())
        arc, edge = name.split("/")[3], name.split("/")[4]
    rise = edge == "rise"
    full_ramp = slew_ps * 1e-12 / 0.6
    if arc == "A-Z":
        # A = 0 before a rising Z, enabled
        record = dict(kind="Edge", input="A", side=[["TE_B", False]], driven=[True, True], high=[False, True])
    else:
        # the enable with A at the level that Z goes to
        record = dict(kind="ThreeState", input="TE_B", side=[["A", rise]], driven=[True, False], high=[rise, rise])
    return {
        "item": name,
        "quantity": kind,
        "edge": edge,
        "table": table,
        "signoff": signoff,
        "job": {
            "id": index,
            "kind": record["kind"],
            "input": record["input"],
            "side": record["side"],
            "toggles": ["Z"],
            "slew": slew_ps * 1e-3,
            "full_ramp": full_ramp,
            "load": load_ff * 1e-3,
            "other_loads": [],
            "period": full_ramp + SETTLE,
            "input_share": 0.5,
            "output_share": 0.5,
            "slew_lower": 0.2,
            "slew_upper": 0.8,
            "slew_derate": 1.0,
            "three_state": {"pin": "Z", "own": 0.0, "driven": record["driven"], "high": record["high"]},
        },
    }


def figure(point, record):
    if record.get("error"):
        fail(f"{point['item']}: {record['error']}")
    if point["quantity"] == "energy":
        edges = [e for e in record["edges"] if e["outputs"]]
        if len(edges) != 2:
            fail(f"{point['item']}: {len(edges)} output edges")
        return sum(e["energy_stream"] for e in edges) * 1e3
    rise = point["edge"] == "rise"
    for edge in record["edges"]:
        for name, output_rise, delay, transition in edge["outputs"]:
            if name == "Z" and output_rise == rise and (transition > 0 or point["quantity"] == "delay"):
                return (delay if point["quantity"] == "delay" else transition) * 1e3
    fail(f"{point['item']}: no Z {point['edge']} edge in the record")


def main():
    if len(sys.argv) != 4:
        fail("usage: index_as_load.py RUN REPORT.json VIEW")
    run, report, view = sys.argv[1:]
    points = [job(k, name, text) for k, (name, text) in enumerate(items_of(report))]
    if not points:
        fail(f"{report} has no failed Z item of {CELL}")
    folder = Path("build/index_as_load", view)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.json").write_text(json.dumps(circuit_of(run, view)))
    (folder / "jobs.json").write_text(json.dumps([p["job"] for p in points]))
    records = folder / "records.jsonl"
    subprocess.run(["target/release/zapcorn", "worker", folder / "circuit.json", folder / "jobs.json", records], check=True)
    lines = records.read_text().splitlines()
    if len(lines) != len(points):
        fail(f"{len(lines)} records for {len(points)} jobs")
    print("| item | table | signoff | index as external load | against signoff |")
    print("| --- | --- | --- | --- | --- |")
    for point, line in zip(points, lines):
        ours = figure(point, json.loads(line))
        unit = "fJ" if point["quantity"] == "energy" else "ps"
        error = 100 * (ours - point["signoff"]) / point["signoff"]
        print(f"| {point['item']} | {point['table']} {unit} | {point['signoff']} {unit} | {ours:.2f} {unit} | {error:+.1f} % |")


if __name__ == "__main__":
    main()
