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

On the 8-core machine of this project, in a clean clone of commit 93db37c with its binary built, the main job took 278 s of wall time and 1,428 CPU-seconds with 8 workers (9,830 transients, with the extraction of both cells), and `cargo test --release` took 137 s of wall time and 282 CPU-seconds, building the test binaries included, for 346 tests. The first `cargo build --release` of a clone, dependencies included, took 28 s there.

`zapcorn run` takes these options:

| option | default | meaning |
| --- | --- | --- |
| `--views` | plain and extracted | views to characterise |
| `--cells` | the two default cells | cells to characterise, by full name |
| `--sample` | off | characterise the sample of `cells.toml` instead, each cell in the views named there |
| `--jobs N` | number of cores | worker processes |
| `--name RUN` | `default` | name of the run folder, the libraries and the report |

The options and the pending list are checked before any folder is touched. After that check, `zapcorn run` and `zapcorn write` remove the whole `build/lib/RUN` and the `report.md` and `points.csv` of `build/reports/RUN`, so a run that fails never leaves the outputs of an earlier run of its name. A run that passes writes its libraries into `build/lib/.RUN.partial` and moves that folder to `build/lib/RUN` after its report. A run that misses a gate writes no library, and its report, which is kept with `points.csv` for diagnosis, begins by saying that the run failed and lists the failures. A worker that fails prints its error with its run folder, and SIGINT or SIGTERM to `zapcorn run` stops every worker by its process id before the run exits. Run folders are kept in both cases.

`zapcorn write RUN` writes the libraries of run RUN again from the records in `build/runs/RUN`, with every gate, and simulates nothing. It clears the outputs of RUN before it reads `build/runs/RUN/run.json` or any record, and it refuses a `run.json` that names another run and a worker folder whose `circuit.json` names a circuit that `run.json` does not hold. It fails when a job that it plans has no record, as when the grids or states have changed since the run. It does not check that the records were made by the current sources.

`cells.toml` lists the cells of the release library, the fixed sample that CI characterises, and the slews of normalized_driver_waveform, which every library carries in its header. `zapcorn run --name release` characterises every cell of `cells.toml` in both views and ends with both signoff runs on the libraries that it puts in place under `doc/results/release/`. It also writes, from the same records, the library of the sample alone into `doc/results/sample/`, which is the reference of signoff's rebuilt check in CI. `doc/results/release.toml` records the digest of the release inputs, the signoff verdicts and the digest of each committed library, and is written only when both signoff runs end in SIGNOFF PASS or SIGNOFF OPEN. The release inputs are the rendered testbench and first-stage job list of every circuit, every simulated netlist, the model files that the testbench includes, the shipped Liberty, `spec/accuracy.toml`, `cells.toml`, the sources of the measurement and the Liberty writer, and the version lines of libngspice and signoff. `zapcorn release --check` computes them again, names every input that differs from the record and every committed library that differs from its digest, and exits non-zero on any difference. The record's digest covers the verdicts and the library entries as well as the inputs, every file under `doc/results/release/` and `doc/results/sample/` must have an entry, and each verdict must be `SIGNOFF PASS` or `SIGNOFF OPEN` of `plain-release` or `extracted-release`. A Rust source enters the digest without its `#[cfg(test)]` module, and code after that module stays in.

`zapcorn expand` writes those decks alone. `zapcorn corners` expands every section of the kit's `sky130.lib.spice` into `build/corners/K<section>.spice` with explicit includes, writes the single .lib form `build/corners/A<section>.spice` beside it, and proves each pair equal by their flattened text and by an equivalence bench run in one ngspice session of each form. `--sections Kss,Ktt` limits it to some corners, `--jobs N` sets the sessions run at once and `--report FILE` writes the wiring report. The corner names, temperatures, supply, seeds and the bench are in `corners.toml`. It exits non-zero and names each failed corner when a proof fails. The corner names are checked against `corners.toml` before anything is touched. `proof.json`, the report and the decks and benches of the chosen corners are then removed, and `proof.json` and the report are written together once every chosen corner has been proved or has failed, so a run stopped by an error leaves neither, and a `--sections` run records its own corners only. `zapcorn expand` reads every deck through the same flattening as the proof before it writes any, so an include cycle, an included file that cannot be read or a parameter given twice fails it with the file and line and leaves no deck of the chosen corners. The decks name the kit by absolute paths, also when `PDK_ROOT` is relative.

`zapcorn independent` checks the written libraries against plain ngspice decks that share no code with the characteriser. It simulates the points of `tests/cases/independent.toml` with the ngspice program, compares delay, transition, output and hidden-power energy with the written tables and the ramp charge capacitance of `build/reports/RUN/points.csv` with an AC admittance, and exits non-zero on any miss or failed deck. `--run NAME` names the run whose libraries and records are read (default `default`), `--jobs N` sets the decks run at once, `--cases FILE` replaces the case file and `--root DIR` reads the libraries and records from another project folder. The method is described in `doc/independent.rst`.

`zapcorn event --lib LIBRARY --view VIEW` compares the energy that OpenSTA reports for edges of fa_1 A with plain ngspice decks of the same edges (doc/method.rst, Two outputs in one event). It runs `sta` with `sta/fa_1_event.tcl` on the one-cell design `sta/fa_1_event.v`, writes its decks and report to `build/event/VIEW/`, and exits non-zero when the two differ by more than the unseen energy bound. `--jobs N` sets the decks run at once.

`zapcorn pending` prints `signoff/pending` and exits non-zero when a row names an accuracy gate; `zapcorn run` refuses such a list too. It also names, for each present row, the run that judges it, because only a run that writes the cell can find that nothing fails under the row.

`zapcorn zload --lib LIBRARY --view VIEW` holds the Z load convention of ebufn_2 to OpenSTA (doc/method.rst, Three-state outputs). It runs `sta` with `sta/ebufn_2_load.tcl` on the one-cell design `sta/ebufn_2_load.v`, with TE_B held low and Z at 2 fF and then 20 fF of external load, and compares the A to Z delay of each edge with a plain ngspice deck of the cell driving the same ideal capacitor, in which A switches once from the DC point. It fails when one differs by more than the unseen timing bound, and also when no load would tell the library from one indexed by the external load. Its report goes to `build/zload/VIEW/report.md`. Both checks refuse `--jobs 0` and any view but plain and extracted before anything is touched, then remove `build/event/VIEW/` or `build/zload/VIEW/` ahead of every other step that can fail, and refuse a library whose units are not 1 ns and 1 pF (for `zapcorn event` also 1 V), because OpenSTA takes its units from the library.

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
| `build/lib/RUN/VIEW/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib` | Liberty of run RUN, view VIEW (`plain` or `extracted`), written only by a run that passes every gate |
| `build/lib/RUN/sample/VIEW/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib` | Liberty of the sample alone, written when the run holds every circuit of the sample |
| `build/lib/RUN/left_out/VIEW/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib` | Liberty of the cells that the pending list leaves out, for study only |
| `build/reports/RUN/` | the run's report (`report.md`) with gate figures, error histograms, timing tables against the kit, circuit loads and transients, and `points.csv` |
| `build/runs/RUN/` | the run's options (`run.json`) and the folder `wNNN` of each worker with its records and ngspice logs |
| `build/extracted/CELL.spice` | extracted netlist of each cell |
| `build/corners/` | K and A decks of every corner, the benches (`bench/FORM/`) and `proof.json` |
| `build/independent/` | decks of `zapcorn independent` with their logs and samples |
| `build/reports/independent/report.md` | items, deck figures and admittance sweeps of a `zapcorn independent` run in which every item agreed |
| `build/reports/independent/report.failed.md` | the same for a run with a miss or a failed deck |
| `doc/results/release/`, `doc/results/sample/` | the committed libraries of the release run, generated by `zapcorn run --name release` |

## Accuracy gates

The bounds of zapcorn's own gates are given in `spec/accuracy.toml`. Any miss fails the run. A cell that misses is left out of the written library only when the committed `signoff/pending` already names it with the key `VIEW:liberty:CELL/tt/present` (VIEW is `plain` or `extracted`), or `VIEW-SCOPE:liberty:CELL/tt/present` for one signoff scope, and its reason names every gate that the cell misses by the gate's name (`kit_power_median 90.0 %`). A gate that the row does not name fails the run, so a new miss behind an old row is not hidden. A row of the form `VIEW-SCOPE` holds only in the run named SCOPE (`release` or `ci`), and a run of any other name judges the cell by its gates alone. A run that finds a cell passing every gate under a row that holds for it fails, and names the row, which must then be removed. The left-out cells are written apart by a run that passes, into `build/lib/RUN/left_out/`, where their tables can still be studied. That library is never signed off. The characteriser reads the pending list and never edits it. The gates judge each library as written and read back, so an energy written in the wrong unit or a when string that names the wrong state fails them.

## Sign-off

signoff is a tool that the project needs and does not contain. It simulates the written Liberty again against the kit's transistors:

    signoff run signoff/plain.toml
    signoff run signoff/extracted.toml

Each configuration includes its locked limits file (`signoff/plain.limits.toml`, `signoff/extracted.limits.toml`), and the cell list of its scope from `signoff/scope/`. The scope is a variable: `ci` (the default) judges the sample in `build/lib/ci`, and the release run passes `-D scope=release -D libs=doc/results/release`. A library is signed off only when the last line of its run is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the pending list, and is not a sign-off. Both configurations compare the sample library just built with the committed `doc/results/sample/` through signoff's rebuilt check. The limits files and `spec/accuracy.toml` are copies of the project's shared lock, and are changed only there. `signoff run` compares them with the folder `../shared/lock` beside the project, which CI lays next to its clone (`signoff lock` runs the comparison alone). In a clone without that folder the comparison reports N/A and compares nothing, so only a run with the lock beside it holds the copies to it. `signoff/extracted.toml` also carries the fault entries. Each plants a deliberate test bug from `tests/faults/` (its first lines say so) in a copy of the project:

| fault | planted in | must fail |
| --- | --- | --- |
| `kss_res_low_cap_low` | the expander wires Kss to the res_low__cap_low files | `zapcorn corners --sections Kss` names Kss |
| `tail_as_leakage` | 2.5 fJ off the extracted nor4b_4 Y fall_power from A in the written library | `zapcorn independent` misses case 2 |
| `energy_unit` | the Liberty writer takes its energy unit as fJ | `zapcorn write` fails the kit power median gate |
| `inverted_when` | the writer inverts the when of the first input-pin group | `zapcorn write` fails the unseen energy gate |
| `mux2i_2_pfet_length` | one A0 pfet of the extracted mux2i_2 netlist twice as long | the signoff arcs item of A0 to Y |
| `fa_1_cout_power_swap` | the Liberty writer swaps rise_power and fall_power of fa_1 COUT | `zapcorn write` fails the unseen energy gate of fa_1 |

The entry `fa_1_cout_power_swap` stands in `signoff/scope/release.extracted.toml`, because only the release run has records of fa_1, so it runs with the release scope alone.

The scope `review` judges the committed release libraries under another draw of side states and sample points. It has no fault entry, and its rows in `signoff/pending` are narrowed to `plain-review` and `extracted-review`, because an item that fails only under that draw would leave a row with nothing under it in the release and ci scopes. The draw is rerun in each view with `signoff run signoff/VIEW.toml -D scope=review -D libs=doc/results/release --seed 20261221 --only logic,liberty,arcs,reference -j 2 --out build/signoff/review-VIEW`, which ends in `SIGNOFF PARTIAL` while every failed item is open. After a new release run, `python3 tests/cases/stack_node.py` and then `python3 tests/cases/review_rows.py VIEW build/signoff/review-VIEW/report.json --run RUN` print the rows again from the draw's report, with the ebufn_2 figures run through `tests/cases/index_as_load.py` on the records of run RUN (default eb4), so that they can be compared with the committed rows.

## Open items

`signoff/pending` is the one list of open items: every figure not met and every part of the specification not built yet, one row a line as `KEY  reason`. Keys of the form `NAME:CHECK` or `NAME:CHECK:ITEM` belong to signoff, and keys starting with `zapcorn:` are the project's own. An accuracy gate is never pending. A row is removed when nothing fails under it any more. `zapcorn pending`, `zapcorn run` and `zapcorn write` refuse, with its line, a key whose CHECK holds `*` or `?`, a key of the liberty, arcs, reference or logic check that holds `*` or `?` or names no ITEM, and a key any part of which contains the name of an accuracy gate in any case, because each could hide a missing cell, a failed item or a gate. They also refuse a key whose NAME is `VIEW-SCOPE` when no file `signoff/scope/SCOPE.VIEW.toml` defines SCOPE, for every check, because no signoff configuration would read that row.

## Continuous integration

`.ci/run` installs what it needs, runs the tests, proves every corner with `zapcorn corners`, characterises the sample of `cells.toml` afresh as run `ci`, checks its tables against the independent decks of `tests/cases/independent_ci.toml`, compares its sample libraries with `doc/results/sample/` byte for byte, checks the committed release against its inputs with `zapcorn release --check`, runs `zapcorn zload` on both committed release libraries, runs both signoff configurations in the `ci` scope and prints the pending list. The script sets `TMPDIR=/tmp`, because Yosys runs abc in TMPDIR and abc hangs when that path is long. Every part runs with `--jobs 2` (signoff with `-j 2`), and the script prints the CPU time of each part and the whole wall time. It fails when a test fails, a corner proof fails, a gate misses, an independent deck disagrees with the written tables, a sample library differs from the committed one, the release inputs differ from `doc/results/release.toml`, the OpenSTA delay of ebufn_2 misses its transistor-level run, a signoff run ends in neither `SIGNOFF PASS` nor `SIGNOFF OPEN`, or a pending row names an accuracy gate.

## Results

The first characterisation run, its figures and the Liberty it wrote for both views are in `doc/results/tt_first_cells.md`. The run with preconditioned edges, DC leakage and capacitance from each edge, its comparison with the first run and its libraries are in `doc/results/tt_preconditioned.md`. The wiring of every corner as read from the installed kit, with the result of its proof, is in `doc/results/corners.md`. The first run of `zapcorn independent`, on the libraries and records of the base of its branch, is in `doc/results/independent_before.md`. The release of six cells in both views (fa_1 left out by its kit power median), with its sign-off, gates, errors by arc class, the OpenSTA comparison of fa_1 events and the Z load check of ebufn_2, is in `doc/results/release.md`, and its libraries are under `doc/results/release/`. The method is described in `doc/method.rst` and the design review in `doc/design_review.rst`.
