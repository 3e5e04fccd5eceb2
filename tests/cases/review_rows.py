#!/usr/bin/env python3
"""Pending rows of the review draw, with their figures taken from signoff's report.json.

usage, from the project root after the draw and after tests/cases/stack_node.py:
    python3 tests/cases/review_rows.py VIEW build/signoff/review-VIEW/report.json [--run eb4]

Prints one row for each failed item of the report that no unnarrowed row of signoff/pending holds.
The ebufn_2 items of Z are run through tests/cases/index_as_load.py on the circuit of run RUN, and
the nor4b_4 item of C takes the figures of build/stack_node/results.json. An item of any other cell
gets no row and is named on stderr, and the script then exits with 1.
"""

import argparse
import json
import re
import subprocess
import sys
from fnmatch import fnmatchcase
from pathlib import Path

SCOPE = "review"
LIBRARY = "doc/results/release/{view}/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
NOR = "sky130_fd_sc_hd__nor4b_4/tt/energy/C"
FA = "sky130_fd_sc_hd__fa_1/tt/present"

TIMING = re.compile(r"the table gives ([-\d.]+) ps at slew ([\d.]+) ps \(.*?\), load ([\d.]+) fF(?:, Z starting at [\d.]+ V)?; ngspice ([-\d.]+) ps")
ENERGY = re.compile(r"from (\w+), when (.+?), is ([-\d.]+) fJ at slew ([\d.]+) ps, load ([\d.]+) fF; in ngspice the supplies give ([-\d.]+) fJ")
CITE = "(Characterisation method, {section})"


def fail(message):
    sys.exit(f"review_rows: {message}")


def pending_keys():
    keys = []
    for line in Path("signoff/pending").read_text().splitlines():
        if line.strip():
            keys.append(line.split()[0])
    return keys


def covered(view, check, item, keys):
    # an unnarrowed row of the view holds the item in every scope
    for key in keys:
        name, _, rest = key.partition(":")
        if name == view and fnmatchcase(f"{check}:{item}", rest):
            return True
    return False


def failures(view, report):
    checks = json.loads(Path(report).read_text())["checks"]
    keys = pending_keys()
    for check, body in checks.items():
        for item in body.get("items", []):
            if item["status"] == "fail" and not covered(view, check, item["name"], keys):
                yield check, item


def z_capacitance(view):
    text = Path(LIBRARY.format(view=view)).read_text()
    cell = text[text.index(f'cell ("{EBUFN}")'):]
    pin = cell[cell.index('pin ("Z")'):]
    return float(re.search(r"capacitance : ([\d.]+);", pin).group(1)) * 1e3


def index_as_load(run, report, view):
    done = subprocess.run(
        [sys.executable, "tests/cases/index_as_load.py", run, report, view], capture_output=True, text=True
    )
    if done.returncode != 0:
        fail(f"index_as_load.py failed: {done.stderr.strip()}")
    figures = {}
    for line in done.stdout.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        figures[cells[0]] = (cells[3].split()[0], cells[4])
    return figures


def ebufn_reason(view, name, text, figures, capacitance, run):
    ours, error = figures[name]
    kind = name.split("/")[2]
    if kind == "energy":
        found = ENERGY.search(text)
        if not found:
            fail(f"cannot read {name}: {text}")
        pin, _, table, slew, load, signoff = found.groups()
        return (
            f"tool: signoff gives {signoff} fJ for rise_power plus fall_power from {pin} at {slew} ps and {load} fF"
            f" beyond the load's CV2, against {table} fJ written; tests/cases/index_as_load.py gives {ours} fJ on the"
            f" circuit of run {run} for the same cycle with the index as the external capacitor ({error}), so the"
            f" difference is the Z capacitance ({capacitance:.3f} fF) that signoff's deck adds to the index, whose CV2"
            f" the written split takes off {CITE.format(section='Three-state outputs')}"
        )
    found = TIMING.search(text)
    if not found:
        fail(f"cannot read {name}: {text}")
    table, slew, load, signoff = found.groups()
    return (
        f"tool: signoff gives {signoff} ps at {slew} ps and {load} fF, against {table} ps written;"
        f" tests/cases/index_as_load.py gives {ours} ps on the circuit of run {run} for the same point with the index"
        f" as the external capacitor ({error}), so the difference is the Z capacitance ({capacitance:.3f} fF) that"
        f" signoff's deck adds to the index {CITE.format(section='Three-state outputs')}"
    )


def hold_text(seconds):
    for unit, scale in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if seconds >= scale:
            return f"{seconds / scale:g} {unit}"
    return f"{seconds:g} s"


def nor_reason(view, text, results):
    found = ENERGY.search(text)
    if not found:
        fail(f"cannot read {NOR}: {text}")
    _, when, table, slew, load, signoff = found.groups()
    result = results[view]
    each, holds = result["signoff"], result["holds"]
    periodic = {row["hold"]: row["cycles"][1] for row in holds}
    if 10e-9 not in periodic:
        fail("build/stack_node/results.json has no 10 ns hold")
    reached = [k for k, row in enumerate(holds) if row["cycles"][1]["sum"] >= float(signoff)]
    if not reached or reached[0] == 0:
        fail(f"the hold sweep of stack_node.py does not bracket {signoff} fJ in the {view} view")
    low, high = holds[reached[0] - 1], holds[reached[0]]
    return (
        f"tool: signoff gives {signoff} fJ for rise_power plus fall_power from C when {when} at {slew} ps and {load} fF,"
        f" against {table} fJ written; its decks run the C rise and the C fall each from the DC point of its start state,"
        f" where the pfet stack node a_445_297 sits at {holds[0]['dc_low']:.3f} V and {holds[0]['dc_high']:.3f} V, and"
        f" tests/cases/stack_node.py gives {each['rise_less_end']:.3f} and {each['fall_less_end']:.3f} fJ for them"
        f" ({each['sum_less_end']:.3f} fJ) with the current at the end of each 2.07 ns transient taken off as leakage;"
        f" with C toggling every 10 ns the same deck gives {periodic[10e-9]['sum']:.3f} fJ for the cycle after a"
        f" preconditioning cycle, because a_445_297 returns to its DC level only by leakage, and the cycle reaches"
        f" signoff's figure between holds of {hold_text(low['hold'])} ({low['cycles'][1]['sum']:.3f} fJ) and"
        f" {hold_text(high['hold'])} ({high['cycles'][1]['sum']:.3f} fJ) {CITE.format(section='Testbench')}"
    )


def fa_reason(view):
    key = f"{view}-release:liberty:{FA}"
    for line in Path("signoff/pending").read_text().splitlines():
        if line.split(maxsplit=1)[:1] == [key]:
            return line.split(maxsplit=1)[1]
    fail(f"signoff/pending has no row {key} to take the reason of fa_1 from")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("view", choices=["plain", "extracted"])
    parser.add_argument("report")
    parser.add_argument("--run", default="eb4")
    parser.add_argument("--stack", default="build/stack_node/results.json")
    options = parser.parse_args()
    view = options.view

    items = list(failures(view, options.report))
    ebufn = [item for check, item in items if check == "arcs" and item["name"].startswith(EBUFN + "/")]
    figures = index_as_load(options.run, options.report, view) if ebufn else {}
    capacitance = z_capacitance(view)
    stack = json.loads(Path(options.stack).read_text()) if any(item["name"] == NOR for _, item in items) else None

    unexplained = []
    for check, item in items:
        name, text = item["name"], item["text"]
        if check == "arcs" and name in figures:
            reason = ebufn_reason(view, name, text, figures, capacitance, options.run)
        elif check == "arcs" and name == NOR:
            reason = nor_reason(view, text, stack)
        elif check == "liberty" and name == FA:
            reason = fa_reason(view)
        else:
            unexplained.append(f"{check}:{name}: {text}")
            continue
        print(f"{view}-{SCOPE}:{check}:{name}  {reason}")

    for line in unexplained:
        print(f"review_rows: no row for {line}", file=sys.stderr)
    sys.exit(1 if unexplained else 0)


if __name__ == "__main__":
    main()
