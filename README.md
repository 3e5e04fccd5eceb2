# zapcorn

zapcorn characterises sky130_fd_sc_hd cells for internal power and writes Liberty that OpenSTA and Yosys read. It drives libngspice from Rust. Each worker process loads one circuit (model set, view and cell) once and runs all of its jobs in that session by `alter`, `option temp` and a new transient. Supply currents are streamed into Rust by the SendData callback, so every energy is measured twice, once by `.measure` and once from the callback samples. The kit is read from `$PDK_ROOT/sky130A`.

Every cell is characterised in two netlist views. The plain view uses the kit netlists. The extracted view uses the C-only netlist that `signoff extract signoff/extracted.toml CELL` writes to `build/extracted/CELL.spice`, which is the netlist that signoff simulates with `parasitics = "c"`. The characteriser calls `signoff extract` itself when that file is missing.

## Requirements

| tool | use |
| --- | --- |
| Rust (cargo) | builds the `zapcorn` binary into `target/release/zapcorn` |
| libngspice | loaded at run time as `libngspice.so.0`, or from the path in `ZAPCORN_LIBNGSPICE` |
| sky130A under `$PDK_ROOT` | model library, cell netlists and the shipped Liberty |
| signoff | extraction of the cells, and the sign-off of the written Liberty |
| OpenSTA (`sta`), Yosys | reading the written Liberty, mapping and timing |

## Commands

The main job characterises the embedded default: sky130_fd_sc_hd__nor4b_4 and sky130_fd_sc_hd__a2bb2o_1 in both views at the tt corner, 1.80 V and 25 C.

    cargo run --release -- run

The tests are run with:

    cargo test --release

`zapcorn run` takes these options:

| option | default | meaning |
| --- | --- | --- |
| `--views` | plain and extracted | views to characterise |
| `--cells` | the two default cells | cells to characterise, by full name |
| `--jobs N` | number of cores | worker processes |
| `--name RUN` | `default` | name of the run folder and report |

The options and the pending list are checked before any folder is touched. A worker that fails prints its error with its run folder, and SIGINT or SIGTERM to `zapcorn run` stops every worker by its process id before the run exits. Run folders are kept in both cases.

`zapcorn expand` writes those decks alone. `zapcorn corners` expands every section of the kit's `sky130.lib.spice` into `build/corners/K<section>.spice` with explicit includes, writes the single .lib form `build/corners/A<section>.spice` beside it, and proves each pair equal by their flattened text and by an equivalence bench run in one ngspice session of each form. `--sections Kss,Ktt` limits it to some corners, `--jobs N` sets the sessions run at once and `--report FILE` writes the wiring report. The corner names, temperatures, supply, seeds and the bench are in `corners.toml`. It exits non-zero and names each failed corner when a proof fails.

`zapcorn independent` checks the written libraries against plain ngspice decks that share no code with the characteriser. It simulates the points of `tests/cases/independent.toml` with the ngspice program, compares delay, transition, output and hidden-power energy with the written tables and the ramp charge capacitance of `build/reports/RUN/points.csv` with an AC admittance, and exits non-zero on any miss or failed deck. `--run NAME` names the run whose records are read (default `default`), `--jobs N` sets the decks run at once, `--cases FILE` replaces the case file and `--root DIR` reads the libraries and records from another project folder. The method is described in `doc/independent.rst`.

`zapcorn pending` prints `signoff/pending` and exits non-zero when a row names an accuracy gate; `zapcorn run` refuses such a list too.

`zapcorn compare OLD NEW` compares two Liberty files, such as a fresh library against `doc/results/tt_first_cells.plain.lib`, and prints a Markdown table with one row per arc class.

| class | entries |
| --- | --- |
| delay | cell_rise and cell_fall of every timing group |
| transition | rise_transition and fall_transition of every timing group |
| output power | rise_power and fall_power of output pins, by related_pin |
| hidden power | rise_power and fall_power of input pins, by when |
| capacitance | capacitance, rise_capacitance and fall_capacitance of input pins |

Groups are matched by cell, pin, related_pin and when, and by timing_type when it is not combinational. Table entries are compared only at the index points that both tables hold, and two index values within a relative 1e-5 are taken as one point. The move of an entry is |new - old| / max(|old|, floor). Each row counts the moves over 1 % and over the bound of its class, and names the largest. Timing classes take the bound and floor of `[unseen_timing]` and power classes those of `[unseen_energy]` in `spec/accuracy.toml` (or the file given by `--bounds`). Capacitance is bounded at 5 % with no floor. The floors are converted with the time, voltage and capacitance units of the files, and files in different units are refused. Entries without a shared index point are counted per class, and every cell, pin, group or table that only one file holds is listed below the table. A file that cannot be read, has no cell or repeats a group fails the command. It exits with zero whenever the comparison could be made, whatever the moves.

## Outputs

| path | contents |
| --- | --- |
| `build/lib/plain/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib` | Liberty of the plain view |
| `build/lib/extracted/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib` | Liberty of the extracted view |
| `build/reports/RUN/` | the run's report (`report.md`) with gate figures, error histograms, circuit loads and transients |
| `build/runs/RUN/wNNN/` | run folder of worker NNN with its records and ngspice logs |
| `build/extracted/CELL.spice` | extracted netlist of each cell |
| `build/corners/` | K and A decks of every corner, the benches (`bench/FORM/`) and `proof.json` |
| `build/independent/` | decks of `zapcorn independent` with their logs and samples |
| `build/reports/independent/report.md` | items, deck figures and admittance sweeps of `zapcorn independent` |

## Accuracy gates

The bounds of zapcorn's own gates are given in `spec/accuracy.toml`. Any miss fails the run. A cell that misses is left out of the written library only when the committed `signoff/pending` already names it with the key `VIEW:liberty:CELL/tt/present` (VIEW is `plain` or `extracted`) and its measured error. The characteriser reads that list and never edits it.

## Sign-off

signoff is a tool that the project needs and does not contain. It simulates the written Liberty again against the kit's transistors:

    signoff run signoff/plain.toml
    signoff run signoff/extracted.toml

Each configuration includes its locked limits file (`signoff/plain.limits.toml`, `signoff/extracted.limits.toml`), which must equal the shared lock. A library is signed off only when the last line of its run is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the pending list, and is not a sign-off. `signoff/extracted.toml` also carries the fault entries: each plants a deliberate test bug from `tests/faults/` (its first lines say so) in a copy of the project and expects its command to fail there and pass on a clean copy. `kss_res_low_cap_low` wires Kss to the res_low__cap_low files, and `zapcorn corners --sections Kss` must name Kss. `tail_as_leakage` takes 2.5 fJ off the extracted nor4b_4 Y fall_power from A in the written library, and `zapcorn independent` must miss case 2.

## Open items

`signoff/pending` is the one list of open items: every figure not met and every part of the specification not built yet, one row a line as `KEY  reason`. Keys of the form `NAME:CHECK` or `NAME:CHECK:ITEM` belong to signoff, and keys starting with `zapcorn:` are the project's own. An accuracy gate is never pending. A row is removed when nothing fails under it any more.

## Continuous integration

`.ci/run` installs what it needs, runs the tests, proves every corner with `zapcorn corners` and prints its CPU time, characterises both views afresh, checks the written tables against the independent decks of `zapcorn independent`, runs both signoff configurations and prints the pending list, the CPU time used and the transient count. It fails when a test fails, a corner proof fails, a gate misses, an independent deck disagrees with the written tables, a signoff run ends in neither `SIGNOFF PASS` nor `SIGNOFF OPEN`, or a pending row names an accuracy gate.

## Results

The first characterisation run, its figures and the Liberty it wrote for both views are in `doc/results/tt_first_cells.md`. The run with preconditioned edges, DC leakage and capacitance from each edge, its comparison with the first run and its libraries are in `doc/results/tt_preconditioned.md`. The wiring of every corner as read from the installed kit, with the result of its proof, is in `doc/results/corners.md`. The first run of `zapcorn independent`, on the libraries and records of the base of its branch, is in `doc/results/independent_before.md`. The method is described in `doc/method.rst` and the design review in `doc/design_review.rst`.
