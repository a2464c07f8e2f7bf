# Qualtick

Qualtick characterises ASAP7 R-flavour sequential cells in ngspice and writes Liberty libraries that OpenSTA and Yosys read. Every number in a written library comes from the project's own ngspice runs on the kit's SPICE netlist. The kit's Liberty is read only for its header (units, thresholds, templates and the driver waveform) and, in tests, to compare against.

The design is described in the architecture document of the project, and the status of each finding of its design review is kept in `doc/design_review.rst`.

## Quick start

You need the machine's ngspice 45, the ASAP7 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and the `signoff` command.

To characterise the six cells DFFHQNx1, DFFHQx4, DHLx1, ICGx2, SDFHx2 and DFFASRHQNx1 at `tt_0p70v_25c` and write `build/lib/tt_0p70v_25c.lib`, run:

```
make tt
```

This installs the Python packages of `pyproject.toml`, runs every deck of each cell, with every constraint entry searched from three starts (four for a hold at a rising clock edge), every start after the first by one trial where it passes (`reports/engine.md`, Three starts, and Measurement, below), stores the labels in `data/direct/tt_0p70v_25c/CELL.csv` and writes the library from them. Finished decks are cached in `build/cache/`, so a second run only writes the library.

To run the tests, run:

```
make test
```

The tests run ngspice on the kit's cells and on small test circuits in `tests/cases/`, in parallel: `make test` starts one pytest-xdist worker per core that the process may use (`nproc`, so `taskset` narrows it), keeps each test file on one worker, and gives each worker one ngspice run at a time (`QUALTICK_SPICE_SLOTS=1`, set by `tests/conftest.py`), so the workers share the cores. Each process runs its decks in folders of its own, and the deck cache is written whole and then renamed.

CI time, on a clean clone with an empty HOME (`bash .ci/run`; the 2-core run under `taskset -c 0,1`):

| Step | 2 cores, 5e63ee5 | 8 cores, 3a2d15b |
|---|---|---|
| install and netlists | 15 s | 14 s |
| unit tests | 478 s | 244 s |
| replay: 24 direct points, then the cold route | 818 s (247 s and 567 s) | 397 s (97 s and 295 s) |
| threshold shift, libraries, mapping, OpenSTA read, history, pending | 10 s | 8 s |
| `signoff run` (three corners) | 895 s | 398 s |
| whole | 2216 s (36.9 min) | 1061 s (17.7 min) |

Projected to the specification's eight corners, with the two cold corners replayed by the project's own route and six in `signoff`, CI would take about 56 minutes on 2 cores and 25 on 8 (`reports/engine.md`, CI time, with the model).

## Sign-off

The project needs the `signoff` command of this machine. `make signoff` writes the netlists and the libraries of the three direct corners from the stored labels and runs `signoff run signoff/qualtick.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending` with its reason, and the library is not released while that list holds a row.

## Cells

| Cell | Kit cell | Status |
|---|---|---|
| DFFHQNx1 | DFFHQNx1_ASAP7_75t_R | characterised at tt_0p70v_25c, tt_0p55v_125c_dvth40_direct and tt_0p50v_125c_dvth50_direct |
| DFFHQx4 | DFFHQx4_ASAP7_75t_R | characterised at tt_0p70v_25c, tt_0p55v_125c_dvth40_direct and tt_0p50v_125c_dvth50_direct |
| DHLx1 | DHLx1_ASAP7_75t_R | characterised at tt_0p70v_25c, tt_0p55v_125c_dvth40_direct and tt_0p50v_125c_dvth50_direct |
| ICGx2 | ICGx2_ASAP7_75t_R | characterised at tt_0p70v_25c, tt_0p55v_125c_dvth40_direct and tt_0p50v_125c_dvth50_direct |
| SDFHx2 | SDFHx2_ASAP7_75t_R | characterised at tt_0p70v_25c, tt_0p55v_125c_dvth40_direct and tt_0p50v_125c_dvth50_direct |
| ASYNC_DFFHx1 | DFFASRHQNx1_ASAP7_75t_R | characterised at tt_0p70v_25c, tt_0p55v_125c_dvth40_direct and tt_0p50v_125c_dvth50_direct, without recovery, removal and pulse width |

The kit has no ASYNC_DFFHx1. Its nearest cell, the asynchronous set and reset flop DFFASRHQNx1, stands in under its own name. Its `ff` group stores IQ, so RESETN is the `clear` and SETN the `preset`, and with both asserted QN is low (`clear_preset_var1 : H`, `clear_preset_var2 : L`). Since QN is the inverted state, RESETN falling presets QN (`preset`, `negative_unate`) and SETN falling clears it (`clear`, `positive_unate`). With RESETN held low, SETN's release presets QN again (`preset`, `positive_unate`).

## Commands

| Command | What it does |
|---|---|
| `python -m qualtick characterise --cell C --corner K [--pushout 0.10] [--without-leakage] [--keep-going] [--out F]` | runs every deck of cell C at corner K and writes `data/direct/K/C.csv` (or F); the pushout is the share by which the clock-to-output delay may grow before a constraint trial fails, from 0.01 to 0.50 (1 % to 50 % of the reference delay), and any other value is refused before a deck runs; with `--keep-going` the labels of the decks that finished are written, the others are named, and the command exits 1 |
| `python -m qualtick late --cell C --corner K [--keep-going]` | adds the late start to every hold at a rising clock edge of `data/direct/K/C.csv`, a file labelled before it: one trial at each entry's written value, searched upward where it fails, named on the file's `# late run` line |
| `python -m qualtick.lateedge K C ... [--entry 320/320] [--report F]` | least passing setup and hold of each table of cells C at corner K whose passing trial moves the output (first side state), by plain transients with the constrained pin's previous edge late, in the middle of the clock-low phase and just after the previous clock fall, against the written values; exits 1 where a written value is short by more than 5 % or 2 ps; `--report F` writes `reports/late.md` and `--append` adds a corner to it |
| `python -m qualtick energy --cell C --corner K [--data F]` | measures again, in every state of the pins that its `energy_over` names, the energy of each pin of cell C that names them, replaces those pins' `passive_power` rows of `data/direct/K/C.csv` (or the file of that cell and corner under F) and names the run on the file's `# energy run` line |
| `python -m qualtick liberty --corner K --cells C ...` | writes `build/lib/K.lib` from the stored labels |
| `python -m qualtick.cycleenergy K C ... [--lib F] [--report F] [--append]` | energy of each of a cell's `[[cycle]]` entries of edges at 5 ps and 0.72 fF, 40 ps and 5.76 fF, and 320 ps and 46.08 fF (loads times the cell's load scale) in a transient, against the sum of the entries of `build/lib/K.lib` (or F) that a power tool charges for the same edges; exits 1 where the two differ by more than 5 %; `--report F` writes `reports/cycle_energy.md` and `--append` adds a corner to it |
| `python -m qualtick netlist --cells C ...` | writes the ngspice-ready netlists to `build/netlists/` |
| `python -m qualtick replay` | measures the fixed sample of `tests/cases/replay_sample.toml` again, without the cache; a point names an entry, and at a constraint entry the start that holds the written value must agree within 1 % or 0.5 ps and each start stored as `<=` must come out at most its bound plus that tolerance. Points at a corner below 0 °C go by the cold replay's own route (Cold replay, below) |
| `python -m qualtick.coldreplay pick K C ...` | prints the cold points of the replay sample by the sample's rule, as TOML |
| `python -m qualtick.keytrial [--keys NAME ...]` | tries `signoff`'s own keys at the cold corner, each in a configuration of its own under `build/keytrial/`, and writes `reports/keytrial.md`; exits 1 when no key passes |
| `python -m qualtick.pending` | prints `signoff/pending` and fails if an accuracy gate stands on it |
| `python -m qualtick.cost C K [--feature-point \| --survey]` | times one deck of each kind for cell C at corner K; with `--feature-point`, characterises the cell on the written 7 x 7 index, without the cache, and reports the cost of that one whole feature point; with `--survey`, times one clock-to-output point and one search per constraint arc at the largest slews |
| `python -m qualtick.settling C K [--d-slew 80] [--clock-slew 40]` | searches both setup tables of cell C at corner K from the DC start and from the long idle's states at 100 ns to 10 ms |
| `python -m qualtick.leakage decide --cells C ...` | decides the leakage method of every state at the coldest corner and writes `data/leakage_methods.toml` |
| `python -m qualtick.leakage compare --cells C ... [--corner K] [--write]` | compares the continuation of every state with Newton DC from the same nets (at tt_0p70v_25c by default), exits 1 when one differs by more than 1 %, and with `--write` writes `data/leakage_check.toml` |
| `python -m qualtick.leakage label --cell C --corner K` | measures the leakage rows of `data/direct/K/C.csv` again by each state's method and names that run on the file's `# leakage run` line |
| `python -m qualtick.kitcompare K C ... [--start S]` | median error of the stored setup and hold tables against the kit's TT tables (bound 25 %), as written or from one start alone where that start holds no bound |
| `python -m qualtick.starts K C ...` | per constraint table of cells C at corner K, how often each start holds the written value and how many entries each start bounds (`<=`) |
| `python -m qualtick.history sweep --cell C --corner K [--no-cache]` | searches the entry at 80 ps on the constrained pin and 160 ps on the related pin of every constraint table of cell C at corner K to a 0.05 ps bracket after a clock of half period H, 2H, 4H, 8H, 16H, 32H and 64H and from the settled start, and writes `data/history/K/C.csv` |
| `python -m qualtick.history check` | compares the committed sweeps of DFFHQNx1, DHLx1 and ICGx2 at tt_0p70v_25c and tt_0p50v_125c_dvth50_direct with the written values, without simulating; exits 1 where a written value lies more than 0.25 ps below the largest crossing of its entry and no pending row names that entry with both figures, or where a sweep file is missing or garbled |
| `python -m qualtick.history entries --cell C --corner K` | searches the same entry of every constraint table of cell C with the three starts, as the labelling does, and compares it with the written value |
| `python -m qualtick dvth [--plot F]` | Id-Vg sweeps of the kit's `nmos_rvt` and `pmos_rvt` through the netlist conversion at 0, 25 and 50 mV and at 25, 125 and −40 °C; prints the threshold shift of each and exits 1 when one is more than 1 mV from its request or of the other sign (`reports/dvth.md`) |
| `python -m qualtick.mapcheck LIB ...` | maps the 4-bit shift register `sta/shift4.v` with Yosys `dfflibmap` onto each library and fails on a flop or other internal cell left unmapped, fewer than 4 library flops or any Yosys warning |

Long commands print a count of finished decks. Each ngspice process runs in its own folder under `build/runs/` with one thread, and as many processes run at once as the machine has cores.

## Corners and threshold shift

The specification's corners are in `signoff/qualtick.limits.toml`. Direct libraries of the six cells are written at tt_0p70v_25c, tt_0p55v_125c_dvth40_direct and tt_0p50v_125c_dvth50_direct. The kit ships tables for tt_0p70v_25c only, so `signoff` compares the other two with ngspice alone. At the cold corner tt_0p50v_m40c_dvth50_direct, `make lib` writes a library of DFFHQNx1 and DHLx1, which CI reads with OpenSTA and which `signoff` does not judge (Cold replay, below). A constraint table whose rows are deck errors there (a start that does not settle by 10 ms, or a conditioning cycle that leaves the wrong value) is left out of it, named in its `comment` and on `signoff/pending`. DFFHQx4 and ICGx2 are labelled there but left out of the library, DFFHQx4 because none of its constraint tables and not its pin capacitance settle by 10 ms, and ICGx2 because the state that its CLK to GCLK arc starts from has no settled state (`plan:cold/DFFHQx4`, `plan:cold/ICGx2`).

### Cold replay

`signoff`'s logic run fails at the cold corner (`Transient op failed`), so its own keys were tried there first. `python -m qualtick.keytrial` runs `signoff` on a configuration of its own for each key (`[spice] options` with `reltol`, gmin and source stepping or `rshunt` from 1e9 to 1e15 ohm, `[spice] init` with `optran` of 2 ns, 1 µs and 10 ms, and `[[cell]] start` on the storage nets or on every net of the settled state) and judges it on DFFHQNx1: signoff's logic run must converge for every cell of the cold library, its arcs run with the key must give the library's clock-to-output delay within 0.5 % at the grid point, the project's leakage deck with the key within 5 % of each labelled state, and any shunt the key adds must carry less than 1 % of the smallest labelled cold leakage state. `reports/keytrial.md` gives each key's figures. No key passed, so the cold library is not handed to `signoff` and stands on `signoff/pending` as a `tool:` row.

The project's own cold replay stands in, in CI's replay step (`qualtick/coldreplay.py`). It never takes a DC point: for each state that a cold point needs it runs a fresh power-up walk, then a 10 ms idle from the walk's end, then a second 10 ms idle from the walk's end in which every slow net (one that moved by more than 5 mV between the first idle's 1 ms and 10 ms states) starts at the rail opposite the one that the first idle left it nearer. Each cold point of `tests/cases/replay_sample.toml` is measured from both 10 ms states without the cache, and both values must agree with each other and with the stored label within the replay bound (1 % or 0.5 ps; a start stored as `<=` must come out at most its bound plus that; a leakage state within 5 %). At one point off the written grid of each delay arc (the middle of each index's third interval, 30 ps and 4.32 fF times the cell's load scale), the first idle's delay and transition must lie within 5 % or 2 ps of the bilinear lookup of the stored table (`qualtick/table.py`). The cold points are, per cell of the cold library and table kind, the first entry in index order of the kind's first table, DFFHQNx1's first leakage state, and per cell the first entry held by the settled start where it is not one of those already (DFFHQNx1 has none at the cold corner; DHLx1's is its D fall setup at 5 and 5 ps, the sample's setup point).

A corner's `dvth` raises the threshold magnitude of every device by that amount, through the BSIM-CMG instance parameter `delvtrand={-dvth}` that the netlist conversion adds to each device. `python -m qualtick dvth` checks the knob, and a delay of DFFHQNx1 at 0.55 V, 125 °C and 40 mV agrees with a netlist whose devices carry a 40 mV gate source instead (`tests/test_dvth_route.py`).

The predicted corners are learnt over a feature box of 0.50 to 0.77 V, −40 to 125 °C and 0 to 50 mV, ends included. A predicted corner whose supply or shift lies outside the box is refused before anything is written. A corner whose temperature lies outside it is flagged as model extrapolation, and `characterise` and `liberty` print the flag, which also goes into the library's `comment`.

### Model card

The kit's model cards set `version = 107`, `coremod = 0`, `nseg = 5` and `capmod = 0`, and ngspice warns in every deck's log that it ignores them. The OSDI model is BSIM-CMG 111.0.0, built from the Verilog-A source in `$PDK_ROOT/asap7/bsimcmg`, and `showmod` of a bare `bsimcmg_va` model lists none of the four parameters under any name, so none of them can be set. The model has only the full surface-potential core that `coremod = 0` asked for, and it no longer has the segmented charge model (`nqsmod = 3`) that `nseg` counted, which the card does not select (`nqsmod = 0`). `capmod = 0` differs in effect: in 107 it left out the accumulation charge, which 111 always adds for a bulk device (`bulkmod = 1` in the card). A copy of the TT card with `eotacc` raised from 1e-10 to 1, which scales that charge to nearly nothing (the gate charge of `nmos_rvt` driven into accumulation falls 17 times), gives the same clock-to-output delay of DFFHQNx1 at tt_0p70v_25c (CLK rise at 20 ps, 0.72 fF) to six digits, 54.0044 ps for QN fall and 54.6402 ps for QN rise, while a copy with doubled overlap capacitance moves it by 20 %. `python -m pytest -q -s tests/test_model_card.py` repeats these runs.

## Measurement

Delays are taken at 50 % of the supply and transitions between 10 % and 90 %, as the kit's header gives. Input edges follow the kit's normalised driver waveform scaled to the slew. Setup and hold are searched in the skew inside the deck. A trial passes when the new (setup) or old (hold) value is captured, the clock-to-output delay is at most 1.1 times the reference delay, and the output is within 10 % of its new rail from the settling deadline until the clock falls. The deadline is the clock edge plus 1.1 times the reference delay plus twice the time the reference output takes from 50 % of the supply to within 10 % of its rail. A trial whose output crosses 50 % within 1.1 times the reference delay but reaches the 10 % band after the deadline therefore fails. The reference is the delay at a far skew, confirmed within 1 % at twice that skew. It is measured once per table and clock slew and shared by every D slew of the table.

A latch's setup decides on the D-to-Q delay instead, with Q holding the new value after the closing edge, against a reference kept per D slew, since that delay grows with the D slew. Its settling deadline starts at the D edge rather than at the clock edge. Where the correct result leaves the output still (a latch's hold, a clock gate's setup with ENA falling and hold with ENA rising), a trial passes when the output stays within 10 % of its rail over the whole window, and such trials step at most 1 ps, because the peak of a glitch decides them. A pin with side inputs is searched in every side state that leaves it in control, and the library takes the largest value of each entry over the states, or one table per state with `when` where the states differ by more than 5 % or 2 ps. SDFHx2's scan enable captures SI or D, so the value that a trial on SE must capture follows from the cell's `next_state`.

A clear or preset arc is measured in every state of the other inputs in which its pin moves the output. The pin leaves its rest level and returns, with the other inputs held, and the arc's one output edge is timed from whichever of the two edges moves it. The same 5 % or 2 ps rule merges or splits the states, and the internal energy of such an arc is written per state with `when`. A pin whose edges move the output with 0 stored (SETN of DFFASRHQNx1) has its capacitance measured in a second deck with 1 stored.

Each cell is described in `qualtick/cells/CELL.toml`: its pins, storage group and functions, its delay arcs with the deck that measures them, its constraint arcs with the event that decides each table and their side states, and a walk through its states from power-up, which gives the leakage states and the nets of every settled start. The kit indexes the loads of its x2 and x4 cells from 1.44 to 92.16 fF (`load_scale`), and the written tables follow it.

A search starts from a predicted value on the 0.25 ps grid: the value you pass in, or else the previous row's value at the same clock slew moved by this row's offset from it at the previous clock slew. The first row of a table is predicted along the row. A second trial 0.5 ps away and a secant step on u = 1 − exp(−(d − limit)/τ), with τ a tenth of the reference and a failed capture taken as u = 1, aim at the crossing, and a passing and a failing trial 0.25 ps apart end the search. When a trial contradicts the prediction, the search bisects inside the bracket it knows, widening an open end by doubling at most 4 times, and a widening step that would leave the deck's skew range stops at its last grid point. It reports the passing end, and a search that reaches 4 + 2 + 4 + ceil(log2(16 W / 0.25 ps)) trials for a first width W (8 ps times the corner's speed) fails. The first value of each table has no prediction and is found by bisection alone.

Every timing and capacitance deck starts from a settled state with the inputs at their first levels and the cell holding the wanted value, never from a power-up. The settled state is the cell after a long idle, found once per cell, corner and input state, and the first of these that converges with the output at the stored value is used:

1. a DC operating point from the nets of a short settling transient that starts at the leakage walk's nets (plain Newton, then gmin stepping). A point at `reltol=1e-2` is no longer taken: at the cold corner it placed a slow net of DFFHQNx1 (CLK low, D low, 0 stored) where D rise setup at 5 ps on D and 80 ps on CLK came out 14.0 ps, against 17.25 ps from two 10 ms idles started with their slow nets at opposite rails (the cold replay of 88c84b6's first run), so the cold labels were measured again without it (Cold corner, below);
2. the continuation: a DC point with `.options rshunt=1e9`, whose nets are the node set of a DC point without the shunt, tried once per state in a run, with its failure kept as a failure;
3. the long idle: a transient of 10 ms with the inputs held, started at the walk's nets, at `abstol=1e-11` with its step free to grow to a fiftieth of the run, read at 100 ns and every factor of ten after it. It may take 20000 time points, and one that uses them up before its end is a deck error, kept as a failure for the rest of the run.

A state from the long idle is settled when the deck's first entry comes out within 0.25 ps from the 1 ms and the 10 ms states, each searched to a 0.02 ps bracket (a delay is compared as it is measured, a capacitance within 0.1 %). The check is made once per table and start, and the 10 ms state is used. A start that has not settled by 10 ms is a deck error, and the rows that need it are named and left out. A conditioning cycle that starts from a long idle is settled the same way, by the first entry searched after the cycle run from each of the two states. Every net of the cell is given as `.ic` to each transient, and each deck checks that the output starts at the level of the stored value. The label file's run line gives the method of each state (`state_methods`, for the long idle with its time) and each settle check with its two figures (`settle_checks`).

A constraint also depends on the clock history before the measured edge: a hold shrinks as the clock slows, and a flop's D fall setup peaks at a middle history. A library therefore states the histories that its constraints cover, and each library's `comment` gives them: every clock whose half period is at least the corner's H, and any idle time after it. H is one figure per corner, the larger of 550 ps times the corner's speed factor and the room that the corner's largest entry (320 ps on both pins) needs in the last phase of the cycle: from the last clock edge's 50 % point to the end of its ramp, then the deck's own timeline, whose earliest edge is the constrained pin's ramp at twice the far skew, up to the measured edge. The room sets H at each corner written so far: 1706 ps at tt_0p70v_25c, 2012.5 ps at tt_0p55v_125c_dvth40_direct, 2276 ps at tt_0p50v_125c_dvth50_direct and 2519 ps at tt_0p50v_m40c_dvth50_direct (550 ps times the speed is 550, 1252.3, 1856.3 and 2413.1 ps there).

Each entry is searched from three starts, a hold at a rising clock edge from four (below), and the library takes the largest value, as it does over side states. The short start is the settled state followed by one clock cycle of half period H that leaves the cell holding the value opposite to the one that the measured edge must deliver, with its last clock edge exactly H before the measured edge. The long start is the same cycle with its last phase lasting 4H. The settled start is the long-idle limit above. For a flop's setup the cycle captures the old value over the other one. For its hold it captures the new value, and D returns to the old value while the clock is high. The latch is closed on the other value, opened and closed on the captured one, and opened again for the measured high phase, which holds the D edge. The clock gate makes one GCLK pulse, or none, opposite to the measured result. Each cycle is simulated once per table, side state, start and clock slew, with that clock slew and 40 ps on the other pins, from the settled state of its own first levels, and its nets are read at one point per row of the table, so that each search's deck, started there with every net pinned as `.ic`, holds its own edges and reaches the measured edge exactly H (or 4H) after the cycle's last clock edge. A row deck sets each point's nets as parameters, since its clock slews come from different cycles. The references of a start are measured from its own cycles. A flop of four tables runs 56 cycles per corner.

Only the first start of an entry is searched in full: the start that held the written value at the same entry of the previous row, and the short start in a table's first row. Every other start gets one trial at the first start's passing value. If it passes, the label file stores a bare `<=` in its value's place, meaning at most the first start's value, which is the smallest searched value of the entry. If it fails, it is searched upward from there and its value is stored, so a later start can hold the written value. A file accepts `<=` only on constraint rows and only in an entry that holds a searched value, and refuses anything else. The search of each row is predicted from the written values of the rows before it. Files of cells not yet labelled again hold the earlier settled and conditioned starts (a cycle of 550 ps times the speed with 40 ps edges, pinned at its end, before the deck's own preamble), are still read, and are named in their library's `comment`.

A hold at a rising clock edge also depends on when the constrained pin last moved. In a clocked design the pin may return to its old level anywhere in the clock-low phase before the measured edge, and the hold grows as that return comes nearer to the edge: SDFHx2's D fall hold when !SE * !SI at 320 ps on both pins at tt_0p50v_125c_dvth50_direct needs 61.0 ps with D back at 1 just after the previous clock fall (1850 ps before the measured edge, where H is 2276 ps), 64.25 ps with it in the middle of the clock-low phase (1138 ps before) and 65.5 ps with it the far skew (915 ps) before (`reports/late.md`). Such a hold therefore has a fourth start, the late start. Its cycle is the short start's, except that it leaves the pin at its new level, and the deck moves the pin back to its old level the far skew before the measured clock edge, or the pin's full ramp and 1 ps before it where that is longer, and never later than that before the pin's own measured edge, then to its new level at the skew. Its deck starts earlier than the others by what that ramp needs beyond the far skew, and H is unchanged. A file labelled before the late start gets it by `python -m qualtick late`: one trial at each entry's written value, searched upward where it fails, as the one-trial rule checks a start that is not an entry's first. A library holds a cell only once the holds at a rising clock edge of its file all have the late start. The latch's holds, at its falling closing edge, have no late start yet (`plan:late/DHLx1`), and each library's `comment` says so. `python -m qualtick.lateedge` checks the coverage with plain transients from a DC point, one instance of the cell per deck, at 320 ps on both pins of every table whose passing trial moves the output (the first side state of each arc), with the return late, in the middle of the clock-low phase and just after the previous clock fall. In its runs at the three direct corners (`reports/late.md`, 252 figures) every hold needed most with the return latest and came within 0.5 ps of its written value, and no setup needed more than its written value at any of the three positions, nor more with the return late than just after the clock fall. A setup's labels keep the pin at its old level from the cycle's first clock edge on.

The history sweep checks the coverage. `python -m qualtick.history sweep` searches the entry at 80 ps on the constrained pin and 160 ps on the related pin of every constraint table to a 0.05 ps bracket after clocks of half period H to 64H and from the settled start, and `data/history/CORNER/CELL.csv` keeps the crossings, with the run that made them. CI compares them with the written values without simulating: a written value must be at least the largest crossing of its entry less 0.25 ps, or stand on `signoff/pending` by entry with both figures.

Internal energy is the energy drawn from VDD over the event, less the leakage over the same window and, for a rising output, less the load's CV². An arc's energy is that of the input edge that moves the output, so it holds the input pin's own share. A pin's energy is measured on edges that leave the output still, and the library splits it by `when` over the other inputs and the output: where an edge of the pin moves the output, that edge's `rise_power` or `fall_power` is 0 and the arc alone is charged, as in the kit's own library. `python -m qualtick.cycleenergy` checks the sum that a power tool takes from the library. It drives each cell through the edges of each of its `[[cycle]]` entries in `qualtick/cells`, each in one transient, and compares the energy drawn from VDD, less leakage, with the sum of the pin and arc entries for those edges and C·VDD² for each rising output, within 5 % (`reports/cycle_energy.md`). A pin whose entry in `qualtick/cells` names `energy_over` is measured in every state of those pins, the others at rest, and written split by those states. SDFHx2's SE, D and SI are measured over the clock and the other two, as whether an edge moves the scan mux's output, and with the clock low the master behind it, depends on them; its CLK over SE, D, SI and QN, as the clock's fall moves the master where data moved with the clock high. A deck reaches its state by the shortest preamble of edges that leave the output still from a state with the clock low, and where the pin's edge from rest moves the output (the arc's energy), it measures the pin's other edge alone. `python -m qualtick energy` measures those rows again in a label file. Pin capacitance is the charge drawn by the pin over its swing.

Leakage is the VDD current of each settled state, and every state is labelled by one method at every corner, which `data/leakage_methods.toml` gives. `python -m qualtick.leakage decide` writes that file at the coldest corner of the specification, tt_0p50v_m40c_dvth50_direct: a state is `dc` where a DC point at default tolerances (Newton, then gmin stepping) started from the leakage walk's nets holds the stored value there, and `continuation` otherwise. A `continuation` state's current is the average over two windows, from 1 to 1.5 ms and from 1.5 to 2 ms, of a 2 ms transient started from the nets of the state's 10 ms idle, with `abstol` at 1 % of the current that the idle drew over its last 5 ms, VSS tied to ground and a largest step of 5 µs. Each window must hold at least 50 time points, the two averages must agree within 0.5 %, and the run may take 20000 time points. A `reltol=1e-2` point never labels leakage, because one state of DFFHQNx1 at tt gave 165.5 to 176.4 pW from it, depending on the nets it started from. Before a `continuation` state is labelled, its continuation at tt_0p70v_25c must agree within 1 % with a Newton DC point started from the same nets (or, where that point holds the other stored value, from the walk's nets). `python -m qualtick.leakage compare --write` makes that comparison and writes `data/leakage_check.toml`. A state that misses, or whose windows disagree, is left out of the label file and its library and stands on `signoff/pending` with its figures. In that comparison (committed with 3cf3349) the continuation agreed within 1 % at 28 of the 69 continuation states of the six cells, nearly all of them with CLK high, and came out 1.5 to 11 % below Newton at most of the states with CLK low. Where a state is labelled both ways, the continuation moved the earlier DC label by −2.25 to +1.37 % at tt_0p70v_25c and by at most 0.48 % at the two hot corners. A label file's leakage row names its state's method in the start column, and a file that labels a state by another method, or twice, is refused. The walk may take 10000 time points. One that uses them up before its end is run again at the timing decks' `abstol=1e-11`, and the run line names the walk's tolerance.
