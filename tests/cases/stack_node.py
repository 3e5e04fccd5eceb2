#!/usr/bin/env python3
"""nor4b_4 C toggling when A&!B&D_N at 10 ps and 0.5 fF on Y, in both views: each edge from the DC
point of its start state, as the signoff arcs check runs it, and the cycle after a preconditioning
cycle at holds from 10 ns to 10 ms. With C high the pfet stack node a_445_297 is joined to no rail,
and only leakage brings it back to its DC level.

usage, from the project root after a zapcorn run of nor4b_4 in both views:
    python3 tests/cases/stack_node.py [--holds 10n,100n,...] [--jobs N]

The decks, logs and traces go to build/stack_node/, and the figures to build/stack_node/results.json.
Results in fJ, the written figure being rise_power plus fall_power at 0.01 ns in the release libraries:

                                 plain   extracted
    written                      0.5757    0.6415
    signoff, review draw         4.71      6.732
    rise from its DC point      -5.462    -6.637
    fall from its DC point      10.173    13.369
    both edges                   4.710     6.732
    cycle 2, hold of 10 ns       0.340     0.487
                     100 ns      0.221     0.327
                     1 us        0.192     0.251
                     10 us       0.160     0.261
                     100 us      2.731     2.694
                     200 us      4.980     5.764
                     300 us      6.852     7.602
                     1 ms       14.016    17.249
                     3 ms       17.445    24.344
                     10 ms      17.553    25.221

An edge from its DC point takes the current at the end of its 2.07 ns transient off as leakage, as
signoff does, and a cycle takes off the DC leakage of the state after each edge over its hold.
a_445_297 sits at 0.534 V (C low) and 1.799 V (C high) at the DC point, and it is back at 1.799 V
before the fall only at the 10 ms hold. With a step cap of hold/5000 instead of hold/500, the cycles
at 10 ns, 1 us, 10 us, 100 us, 1 ms and 10 ms moved by 0.21 fJ at most.
"""

import argparse
import bisect
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CELL = "sky130_fd_sc_hd__nor4b_4"
VDD = 1.8
LOAD = 0.5e-15
SLEW = 10e-12
RAMP = SLEW / 0.6
NETLISTS = {
    "plain": ("build/netlists/plain", "#"),
    "extracted": ("build/extracted", ""),
}
HOLDS = "10n,100n,1u,10u,100u,200u,300u,1m,3m,10m"
UNITS = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# signoff's energy decks of the review draw: one transient per edge, its ramp at 48.33 ps
SIGNOFF_START = 4.83333e-11
SIGNOFF_STOP = 2.07333333333e-09
SIGNOFF_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09"

# the hold sweep runs at the tolerances of floating_node.sp, because a hold of milliseconds
# integrates currents of a few picoamperes
SWEEP_OPTIONS = "noinit klu method=gear chgtol=1e-16 trtol=0.15 reltol=1e-4 abstol=1e-15"
FIRST_EDGE = 50e-12
CYCLES = 4
MEASURED = 1
STEPS = 500
SAVED = "v({node}) i(vvpwr) i(vvpb)"

# wrdata writes 15 digits, because its default merges the time points of a 16.7 ps ramp that
# starts milliseconds into the transient
TRACE = [".control", "set noaskquit", "set wr_singlescale", "set numdgt=15"]

NUMBER = re.compile(r"^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", re.IGNORECASE | re.MULTILINE)


def fail(message):
    sys.exit(f"stack_node: {message}")


def seconds(text):
    found = re.fullmatch(r"([\d.]+)([pnum]?)", text.strip())
    if not found:
        fail(f"cannot read the hold {text!r}")
    return float(found.group(1)) * UNITS[found.group(2)]


def nodes(view):
    mark = NETLISTS[view][1]
    return [f"xdut.a_{name}{mark}" for name in ("27_297", "445_297", "803_297")]


def header(view, options):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    folder, _ = NETLISTS[view]
    netlist = Path(folder, f"{CELL}.spice").resolve()
    if not netlist.is_file():
        fail(f"{netlist} is missing; run zapcorn on {CELL} first")
    return f"""* {CELL} {view}, C when A&!B&D_N at 10 ps and 0.5 fF
.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{netlist}"
.temp 25
xdut a b c d_n vgnd vnb vpb vpwr y {CELL}
vvpwr vpwr 0 {VDD}
vvpb vpb 0 {VDD}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 {VDD}
vb b 0 0
vd_n d_n 0 {VDD}
vc c 0 pwl(0 {VDD} 1 {VDD})
cload_y y 0 {LOAD}
.option {options}
"""


def pwl(level, edges):
    points = [(0.0, level)]
    for start in edges:
        points.append((start, level))
        level = VDD - level
        points.append((start + RAMP, level))
    points.append((1e3, level))
    return "[ " + " ".join(f"{t:.9e} {v:g}" for t, v in points) + " ]"


def operating_points(view):
    # dc leakage and stack node levels of both states, solved as zapcorn solves them
    lines = ["option reltol=1e-6 abstol=1e-15"]
    for name, level in (("high", VDD), ("low", 0.0)):
        lines += [
            f"alter @vc[pwl] = [ 0 {level:g} 1 {level:g} ]",
            "op",
            f"let dc_{name}_supply = i(vvpwr) + i(vvpb)",
            f"print dc_{name}_supply",
        ]
        lines += [f"let dc_{name}_{k} = v({node})" for k, node in enumerate(nodes(view))]
        lines += [f"print dc_{name}_{k}" for k in range(3)]
    return lines


def signoff_deck(view):
    # each edge as its own transient from the DC point of its start state
    lines = list(TRACE)
    for name, level in (("rise", 0.0), ("fall", VDD)):
        lines += [
            f"alter @vc[pwl] = {pwl(level, [SIGNOFF_START])}",
            f"tran 1.01667e-11 {SIGNOFF_STOP:.12e} 0 1.01667e-10",
            f"wrdata {view}_signoff_{name}.txt {SAVED.format(node=nodes(view)[1])}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return header(view, SIGNOFF_OPTIONS) + "\n".join(lines) + "\n"


def sweep_deck(view, hold):
    # c falls from its DC point, then rises and falls one hold apart for every cycle
    edges = [FIRST_EDGE + k * hold for k in range(2 * CYCLES + 1)]
    lines = TRACE + operating_points(view)
    lines += [
        "option reltol=1e-4 abstol=1e-15",
        f"alter @vc[pwl] = {pwl(VDD, edges)}",
        f"tran 1p {edges[-1] + hold:.9e} 0 {hold / STEPS:.6e}",
        f"wrdata {view}_hold_{hold:.0e}.txt {SAVED.format(node=nodes(view)[1])}",
    ]
    lines += [".endc", ".end"]
    return header(view, SWEEP_OPTIONS) + "\n".join(lines) + "\n", edges


def run(deck, path, trace):
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0 or re.search(r"error|failed|too small", log, re.IGNORECASE):
        fail(f"{path} failed, see {path.with_suffix('.log')}")
    values = {name: float(value) for name, value in NUMBER.findall(log)}
    return values, [trace_of(path.parent / name) for name in trace]


def trace_of(path):
    rows = [[float(v) for v in line.split()] for line in path.read_text().splitlines() if line.strip()]
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] + row[3] for row in rows]


def at(trace, time):
    times, values = trace
    k = bisect.bisect_left(times, time)
    if k < len(times) and times[k] == time:
        return values[k]
    before, after = k - 1, k
    share = (time - times[before]) / (times[after] - times[before])
    return values[before] + share * (values[after] - values[before])


def charge(trace, start, end):
    # trapezoid on the accepted time points, as signoff integrates
    times, _, current = trace
    end = min(end, times[-1])
    inside = [k for k, t in enumerate(times) if start <= t <= end]
    points = [(start, at((times, current), start))] + [(times[k], current[k]) for k in inside] + [(end, at((times, current), end))]
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def fj(value):
    return -VDD * value * 1e15


def signoff_figures(traces):
    result = {}
    for name, trace in zip(("rise", "fall"), traces):
        times, _, current = trace
        total = charge(trace, 0.0, times[-1])
        result[name] = fj(total)
        result[f"{name}_less_end"] = fj(total - current[-1] * times[-1])
    result["sum"] = result["rise"] + result["fall"]
    result["sum_less_end"] = result["rise_less_end"] + result["fall_less_end"]
    return result


def sweep_figures(values, trace, edges, hold):
    # odd spans follow a rise (c high), even spans a fall (c low)
    times, node, _ = trace
    result = {"hold": hold, "dc_high": values["dc_high_1"], "dc_low": values["dc_low_1"], "cycles": []}
    for cycle in range(CYCLES):
        figures = {}
        for name, k, state in (("rise", 2 * cycle + 1, "high"), ("fall", 2 * cycle + 2, "low")):
            end = edges[k + 1] if k + 1 < len(edges) else edges[k] + hold
            figures[name] = fj(charge(trace, edges[k], end) - values[f"dc_{state}_supply"] * hold)
            figures[f"{name}_node"] = at((times, node), edges[k])
        figures["sum"] = figures["rise"] + figures["fall"]
        result["cycles"].append(figures)
    return result


def written(view):
    path = Path(f"doc/results/release/{view}/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib")
    text = path.read_text()
    cell = text[text.index(f"cell (\"{CELL}\")"):]
    pin = cell[cell.index('pin ("C")'):]
    group = pin[pin.index('when : "A&!B&D_N"'):]
    figures = {}
    for table in ("rise_power", "fall_power"):
        body = group[group.index(table):]
        index = [float(v) for v in re.search(r'index_1\s*\(\s*"([^"]+)"', body).group(1).split(",")]
        row = [float(v) for v in re.search(r'values\s*\(\s*"([^"]+)"', body).group(1).split(",")]
        if abs(index[0] - SLEW * 1e9) > 1e-9:
            fail(f"{table} of C when A&!B&D_N does not start at 0.01 ns")
        figures[table] = row[0] * 1e3
    figures["sum"] = figures["rise_power"] + figures["fall_power"]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--holds", default=HOLDS)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    holds = [seconds(text) for text in options.holds.split(",")]
    folder = Path("build/stack_node")
    folder.mkdir(parents=True, exist_ok=True)

    tasks = {}
    with ThreadPoolExecutor(options.jobs) as pool:
        for view in NETLISTS:
            traces = [f"{view}_signoff_{name}.txt" for name in ("rise", "fall")]
            tasks[view, "signoff"] = pool.submit(run, signoff_deck(view), folder / f"{view}_signoff.sp", traces)
            for hold in holds:
                deck, edges = sweep_deck(view, hold)
                tasks[view, hold] = (pool.submit(run, deck, folder / f"{view}_hold_{hold:.0e}.sp", [f"{view}_hold_{hold:.0e}.txt"]), edges)
        results = {}
        for view in NETLISTS:
            sweeps = []
            for hold in holds:
                task, edges = tasks[view, hold]
                values, (trace,) = task.result()
                sweeps.append(sweep_figures(values, trace, edges, hold))
            results[view] = {
                "written": written(view),
                "signoff": signoff_figures(tasks[view, "signoff"].result()[1]),
                "holds": sweeps,
            }
    (folder / "results.json").write_text(json.dumps(results, indent=1))

    for view, result in results.items():
        table, each = result["written"], result["signoff"]
        print(f"{view}: written rise_power {table['rise_power']:.4f} fJ, fall_power {table['fall_power']:.4f} fJ, sum {table['sum']:.4f} fJ")
        print(
            f"  each edge from its DC point: rise {each['rise']:.3f} fJ, fall {each['fall']:.3f} fJ, sum {each['sum']:.3f} fJ;"
            f" less the end current: rise {each['rise_less_end']:.3f}, fall {each['fall_less_end']:.3f}, sum {each['sum_less_end']:.3f} fJ"
        )
        first = result["holds"][0]
        print(f"  a_445_297 at the DC point: {first['dc_high']:.4f} V with C high, {first['dc_low']:.4f} V with C low")
        print("  | hold | cycle 1 | cycle 2 rise | cycle 2 fall | cycle 2 | cycle 4 | a_445_297 before the cycle 2 rise | before its fall |")
        print("  | --- | --- | --- | --- | --- | --- | --- | --- |")
        for row in result["holds"]:
            cycles = row["cycles"]
            measured = cycles[MEASURED]
            print(
                f"  | {row['hold']:.3g} s | {cycles[0]['sum']:.3f} fJ | {measured['rise']:.3f} fJ | {measured['fall']:.3f} fJ |"
                f" {measured['sum']:.3f} fJ | {cycles[-1]['sum']:.3f} fJ | {measured['rise_node']:.4f} V | {measured['fall_node']:.4f} V |"
            )


if __name__ == "__main__":
    main()
