# Engine report: DFFHQNx1

DFFHQNx1 is characterised directly on the kit's 7 × 7 index at TT, 0.70 V, 25 °C, with no threshold shift. The labels are in `data/direct/tt_0p70v_25c/DFFHQNx1.csv`, and the library is written from them by `python -m qualtick liberty --corner tt_0p70v_25c --cells DFFHQNx1`. Every deck starts from a settled state, and every setup and hold value comes from the predict-and-confirm search with a reference shared along its table. The timing and capacitance decks also run at tt_0p50v_125c_dvth50_direct and at the cold corner tt_0p50v_m40c_dvth50_direct, whose labels are measured for cost but not committed. The figures of the first engine were taken on 2026-12-19 and all others on the 8-core session machine on 2026-12-20. The search figures come from runs later on that day than the settled-start figures, when the machine ran faster: the settled-start code took 9.0 core-minutes for the tt library there, where its labels had taken 22.5 before, with the same 1,604 trials (see Cost). Compare core-minutes only within one of the tables below.

## Settled start

Each timing and capacitance deck starts from the settled state of its input levels and stored value (README, Measurement). The state is pinned as `.ic` on the 186 nets of the cell, so every transient of a deck starts from the same state, and the deck checks the output level at 0.5 ps.

ngspice's `wrnodev` writes every net as an `.ic` line, but a `uic` start from such lines is not settled. In a probe deck at tt (run on 2026-12-20 and not kept), the stack node of the D stage fell from 0.584 V to 0.390 V in the first picosecond and QN dipped by 30 mV, because the model's internal nodes start at zero. A transient without `uic` solves its first point with the `.ic` nets held, and started with both nodes unmoved, so the decks use that. `snsave` and `snload` were not tried.

| State (CLK, D, stored) | Used by | tt_0p70v_25c | tt_0p50v_m40c_dvth50_direct |
|---|---|---|---|
| 0, 0, 0 | clock to output, capacitance, D rise setup | DC, Newton | DC, `reltol=1e-2` |
| 0, 1, 1 | D fall setup | DC, Newton | DC, `reltol=1e-2` |
| 0, 0, 1 | D rise hold | DC, Newton | DC, `reltol=1e-2` |
| 0, 1, 0 | D fall hold | DC, Newton | no DC point; settling transient |

The start methods at tt come from `python -m qualtick characterise --cell DFFHQNx1 --corner tt_0p70v_25c --no-cache` at commit 97cd01f, and those at the cold corner from the same command with `--corner tt_0p50v_m40c_dvth50_direct --without-leakage --no-cache --keep-going` at commit 87d688a. At the cold corner plain Newton and gmin stepping failed for every state.

A settling transient is enough for a delay but not always for a constraint. `python -m qualtick.settling DFFHQNx1 tt_0p50v_m40c_dvth50_direct --doublings 5` at commit a45e264 searched D rise and fall setup at 80 ps on D and 40 ps on CLK from each start. The reference delay held within 0.01 ps from 87.75 ns to 2.8 µs of settling, while the setup moved:

| Start | D rise setup | D fall setup |
|---|---|---|
| settling transient of 87.75 ns | 70.61 ps | 13.85 ps |
| 175.5 ns | 70.75 ps | 13.99 ps |
| 351 ns | 71.02 ps | 14.26 ps |
| 702 ns | 71.30 ps | 14.53 ps |
| 1.404 µs | 71.02 ps | 14.81 ps |
| 2.808 µs | 71.30 ps | 15.08 ps |
| DC point, `reltol=1e-2` | 71.43 ps | 15.90 ps |
| DC point, measured edge 2 ns later | 71.43 ps | 15.90 ps |

The D fall setup approaches the DC value from below, so a constraint deck settles on its first constraint value, not on its reference delay. With that rule, the D fall hold at 5 to 40 ps on D settled after 175.5 ns and at 80 ps after 351 ns. At 160 and 320 ps on D it still moved after 4 doublings (−40.45, −40.86, −41.13, −41.41 and −41.68 ps, and −101.19, −101.60, −102.01, −102.42 and −102.97 ps, from 87.75 ns to 1.404 µs), so those two rows are not measured and stand on `signoff/pending`.

With the predict-and-confirm search (`characterise` at 7e19b20) the D fall hold at 10, 20 and 80 ps on D no longer settles either. Its values now lie on the 0.25 ps grid, and the first value of each of these rows moved by 0.25 ps at every doubling (37.75 to 36.75 ps at 10 ps on D, 31.5 to 30.5 ps at 20 ps, −5.75 to −6.75 ps at 80 ps, from 87.75 ns to 1.404 µs). The bisection values of the settled-start runs lay off that grid and moved by less than 0.25 ps between two lengths there. The settle rule is unchanged, so five rows stand on `signoff/pending` and the rows at 5 and 40 ps settle after 175.5 ns.

The project's own checks of the start were printed by `python -m pytest -s tests` at commit a45e264:

| Check | Result |
|---|---|
| D rise setup at (80, 40) ps, measured edge at 539.9 ps and at 1079.8 ps after the start | 15.0 ps both times |
| the same setup from a settling transient (settled after 80 ns) and from the DC point | 15.0 ps and reference 60.150 ps both times |
| plain transient from its own DC point at 15.0 ps | 66.10 ps of delay against the 66.17 ps limit; 1 ps short fails |
| DFFHQNx1 with a node that charges over 1 µs and loads QN | clock-to-QN delay 60.75, 61.27, 62.24, 64.00 and 66.88 ps from 20 to 320 ns, so the start fails |
| capacitance deck at ngspice's default tolerances | every charge and energy within 0.01 % |

## Constraint search

Each constraint table has one reference deck. It starts from the same settled state as the table's searches, drives D at 320 ps (the largest index slew), and measures the delay at the far skew and at twice it once per clock slew, so 14 transients serve the 49 values of a table. Every row deck takes those figures as parameters and checks the 1 % agreement itself, so a reference that fails it fails every search that uses it (code 2).

Sharing along a table rests on the reference not depending on the D slew. `python -m pytest -s tests/test_decks.py -k reference_holds` at commit 7e19b20 printed the reference at 40 ps on CLK:

| Table | 5 ps on D | 320 ps on D |
|---|---|---|
| setup_rising rise_constraint | 60.149 ps | 60.139 ps |
| setup_rising fall_constraint | 60.745 ps | 60.742 ps |
| hold_rising rise_constraint | 60.693 ps | 60.693 ps |
| hold_rising fall_constraint | 59.770 ps | 59.770 ps |

Setup and hold tables keep references of their own. A first version of this change shared one reference between the setup and hold tables that capture the same value, taken from the setup deck, and its D fall hold came out 0.25 to 1.0 ps below the committed labels at 35 of 49 points (characterisation of uncommitted code on 2026-12-20, not kept). The table above shows why: with QN falling, the setup deck's reference (D rising 420 ps before the clock edge) is 60.139 ps and the hold deck's own (D high since the start) is 59.770 ps, which moves the 10 % limit by 0.41 ps. The confirmation at twice the far skew does not see this, since both far points lie after the same D edge.

Rows run in order of D slew, each table one row after another, and each search starts from a prediction on the 0.25 ps grid. A row other than the first takes the nearest earlier row's value at the same clock slew, moved by its own offset from that row at the previous clock slew. The first row of a table is extrapolated along itself, and the first clock slew of the other rows along the column, from the last step grown by the ratio of the last two steps (1.5 where only one step is known, kept between 1 and 2), because both indices double from point to point. Only the first value of each table is found by bisection alone. A predicted search whose trials contradict the prediction bisects inside its bracket from a first width of 2 ps times the corner's speed.

How the rules were reached is in the table below. Each figure is the transients per constraint value of `python -m qualtick characterise --cell DFFHQNx1 --corner K` with an empty cache (`--without-leakage --keep-going` at the cold corner) at the commit named. The rules were chosen on these runs of DFFHQNx1, so the later figures are not an independent test of them.

| Commit | Prediction and first width | tt_0p70v_25c | tt_0p50v_125c_dvth50_direct | tt_0p50v_m40c_dvth50_direct |
|---|---|---|---|---|
| 8d3f1b8 | nearest row plus offset; first row a straight line through its last two values; first clock slew a straight line through two rows; 8 ps × speed | 4.10 | 4.69 | 5.95 |
| 7785ccc | first row grown by the ratio of its steps; 4 ps × speed | 3.86 | 4.36 | 5.48 |
| d2a5eec | first clock slew grown along the column | 3.76 | 4.09 | 5.02 |
| 7e19b20 | 2 ps × speed | 3.77 | 4.08 | 4.91 |

The trials of the runs at 7e19b20, read from their RESULT lines:

| | tt_0p70v_25c | tt_0p50v_125c_dvth50_direct | tt_0p50v_m40c_dvth50_direct |
|---|---|---|---|
| constraint values | 196 | 196 | 161 |
| ended in 3 trials | 150 | 128 | 81 |
| ended in 4 trials | 33 | 52 | 47 |
| fell back to bisection | 9, 6.7 trials on average | 12, 8.7 trials | 29, 8.8 trials |
| first values by bisection alone | 4, 10 trials | 4, 11.75 trials | 4, 12 trials |
| prediction within 0.25 ps, within 1 ps | 123, 172 of 192 | 88, 151 of 192 | 55, 91 of 157 |
| trials per value | 3.48 | 3.79 | 4.57 |

## Labels at tt_0p70v_25c before and after the search rework

The labels of commit 7e19b20 (predict and confirm, shared reference) are compared with those of commit 97cd01f (settled start, bisection), which were committed by the settled-start change.

| Table | Values equal | Values moved |
|---|---|---|
| setup_rising rise_constraint | 48 of 49 | one by +0.25 ps |
| setup_rising fall_constraint | 49 of 49 | none |
| hold_rising rise_constraint | 49 of 49 | none |
| hold_rising fall_constraint | 49 of 49 | none |

The value that moved is the D rise setup at 40 ps on D and 10 ps on CLK, 16.25 to 16.5 ps. There the delay at 16.25 ps is 55.5467 ps. The shared reference, taken at 320 ps on D, is 50.4947 ps (limit 55.5442 ps), and the row's own reference at 40 ps on D was 50.5221 ps (limit 55.5743 ps), so 16.25 ps fails by 0.0025 ps against the shared limit (a traced search on 2026-12-20, not kept). Delays, transitions, energies, capacitances and leakage are the same to every written digit.

At the low-voltage corners the earlier labels were made by bisection from a first bracket that is not a multiple of 0.25 ps, so they lie off the 0.25 ps grid. Against the runs of commit bbfff09 (settled start, bisection) the values of 7e19b20 moved by −0.19 to +0.27 ps at tt_0p50v_125c_dvth50_direct, with one value at +0.274 ps (D rise setup at 5 ps on D, 20 ps on CLK), and by −0.12 to +0.26 ps at the cold corner, with two values at +0.254 and +0.259 ps. Each search reports a value within 0.25 ps above the crossing it saw, so a difference of more than 0.25 ps means the two searches saw different crossings, as the shared reference makes at tt. These three points were not traced.

## Labels at tt_0p70v_25c before and after the settled start

The labels of commit 2f85bb9 (first engine) are compared with those of commit 97cd01f (settled start) at every point. Every one of the 196 constraint values moved.

| Table | Mean change | Median | Least | Greatest | Worst point (D, CLK slew) |
|---|---|---|---|---|---|
| setup_rising rise_constraint | +0.74 ps | +0.75 ps | +0.25 ps | +1.50 ps | 80, 320 ps: −2.25 to −0.75 ps |
| setup_rising fall_constraint | −2.11 ps | −2.00 ps | −3.50 ps | −1.00 ps | 320, 160 ps: 5.50 to 2.00 ps |
| hold_rising rise_constraint | −0.98 ps | −1.00 ps | −1.75 ps | −0.50 ps | 80, 320 ps: 5.25 to 3.50 ps |
| hold_rising fall_constraint | −1.06 ps | −1.00 ps | −2.25 ps | −0.50 ps | 320, 80 ps: 13.00 to 10.75 ps |

At 320 ps on D and 160 ps on CLK, `python -m qualtick.settling DFFHQNx1 tt_0p70v_25c --d-slew 320 --clock-slew 160` at commit a45e264 gave a D fall setup of 2.00 ps from the DC start and with the measured edge 2 ns later, and 1.50, 1.75, 1.75, 2.00 and 2.00 ps from settling transients of 20 to 320 ns, so the old 5.50 ps came from the power-up.

Delays and transitions moved by at most 0.036 ps (cell_fall at 5 ps and 0.72 fF, 48.522 to 48.558 ps), or 0.07 %. The QN fall energy dropped by 0.094 to 0.097 fJ in every entry (at most 9.2 %), because the window of the old deck held the falling edge of D. D's rise capacitance rose from 0.5425 to 0.5601 fF at 40 ps (at most 3.2 %), because the stack node of the D stage now starts at 0.666 V, settled, instead of about 0.52 V. The other capacitances and passive energies moved by at most 0.4 %, except D's rise energy (3.3 %). Leakage is unchanged.

## Kit comparison and sign-off

With the labels of commit 7e19b20 (predict and confirm), `signoff run signoff/qualtick.toml` at commit e459252 ended in SIGNOFF OPEN, with lock, logic, reference, arcs (20 of 20) and faults (3 of 3, the new one included) passing and liberty open for the cells and corners on `signoff/pending`. Its constraint median against the kit was 24.486 %, and `python -m qualtick.kitcompare tt_0p70v_25c DFFHQNx1` gave 24.1 %, both as before, since one value moved by 0.25 ps. The figures below are those of the settled-start labels.

`signoff run signoff/qualtick.toml` at commit 8f4691f, on the library written from the labels of commit 97cd01f, ended in SIGNOFF OPEN, with lock, logic, reference, arcs (20 of 20) and faults (2 of 2) passing and liberty open for the cells and corners on `signoff/pending`. For the labels of 2f85bb9, `signoff run signoff/qualtick.toml --only reference,arcs` ran at commit 87d688a on a library written from them, and the kit comparison of `qualtick.kitcompare` (its `pairs_for` and `median_error`, called on those labels) gave its figure.

| Figure | 2f85bb9 | 97cd01f |
|---|---|---|
| constraint median against the kit, `python -m qualtick.kitcompare` at 8f4691f (bound 25 %) | 19.1 % | 24.1 % |
| constraint median against the kit, `signoff` figure | 19.10 % | 24.49 % |
| delay and transition median against the kit, `signoff` reference | 4.20 % | 4.16 % |
| QN rise plus fall energy at 5 ps, 0.72 fF, library against `signoff`'s ngspice | 2.055 against 1.961 fJ | 1.964 against 1.961 fJ |
| D capacitance, library against `signoff`'s charge over swing | 0.5452 against 0.469 to 0.513 fF | 0.5602 against 0.469 to 0.513 fF |

| Table | Median error against the kit, 2f85bb9 | 97cd01f |
|---|---|---|
| setup_rising rise_constraint | 14.9 % | 13.9 % |
| setup_rising fall_constraint | 19.8 % | 31.4 % |
| hold_rising rise_constraint | 37.1 % | 49.1 % |
| hold_rising fall_constraint | 12.5 % | 10.7 % |

The constraint median now lies 0.9 points inside its bound. The settled start moved the D rise setup toward the kit (15.0 ps against the kit's 15.1 ps at 80 and 40 ps), and the D fall setup and the D rise hold away from it.

| Item of the arcs check (97cd01f) | Library | ngspice (signoff) | Error |
|---|---|---|---|
| cell_fall, 10 ps, 23.04 fF | 139.4 ps | 139.5 ps | 0.05 % |
| fall_transition, 10 ps, 23.04 fF | 169.0 ps | 169.5 ps | 0.32 % |
| cell_fall between points, 15 ps, 8.64 fF | 90.22 ps | 90.63 ps | 0.45 % |
| fall_transition between points, 15 ps, 8.64 fF | 73.82 ps | 73.94 ps | 0.16 % |
| cell_rise, 80 ps, 0.72 fF | 69.24 ps | 69.27 ps | 0.04 % |
| rise_transition, 80 ps, 0.72 fF | 18.45 ps | 18.54 ps | 0.49 % |
| cell_rise between points, 30 ps, 34.56 fF | 202.5 ps | 203.2 ps | 0.34 % |
| rise_transition between points, 30 ps, 34.56 fF | 311.8 ps | 312.8 ps | 0.32 % |

In the same run the cell worked 2 ps beyond each of the four setup and hold values that `signoff` chose and was disturbed 30 % short of them.

## Cost

Core-minutes are the user and system time of the command and its ngspice processes, as the shell's `time` gave them, with an empty cache. A transient is one `tran` of a deck. A constraint value costs its search trials and its share of the reference transients: 2 per value with bisection, and now 2 per clock slew and table (56 for the library). The settling transients of the cold corner, and the searches that decide when they have settled, are in the core-minutes but not in the transients.

The search rework, with both engines run on the same machine on 2026-12-20 (`python -m qualtick characterise --cell DFFHQNx1 --corner K`, with `--without-leakage --keep-going` at the cold corner):

| Corner | Engine, commit | Constraint values | Core-minutes | Wall on 8 cores | Trials per value | Transients per value | Seconds per search transient |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | bisection, bbfff09 | 196 | 9.0 | 1 min 45 s | 8.18 | 10.18 | |
| tt_0p70v_25c | predict and confirm, 7e19b20 | 196 | 3.5 | 1 min 8 s | 3.48 | 3.77 | 0.19 |
| tt_0p50v_125c_dvth50_direct | bisection, bbfff09 | 196 | 16.1 | 2 min 27 s | 9.98 | 11.98 | |
| tt_0p50v_125c_dvth50_direct | predict and confirm, 7e19b20 | 196 | 6.0 | 1 min 8 s | 3.79 | 4.08 | 0.30 |
| tt_0p50v_m40c_dvth50_direct, no leakage | bisection, bbfff09 | 182 (34 of 36 decks) | 23.5 | 4 min 14 s | 11.08 | 13.08 | |
| tt_0p50v_m40c_dvth50_direct, no leakage | predict and confirm, 7e19b20 | 161 (35 of 40 decks) | 10.2 | 2 min 40 s | 4.57 | 4.91 | 0.36 |

The seconds per search transient are the ngspice time of the reference and search decks over their transients, from the run record. The bisection runs did not record it. At the cold corner five D fall hold rows do not settle with the new search, against two before (see Settled start), so fewer values are measured there.

The earlier figures, from the first engine on 2026-12-19 and the settled start earlier on 2026-12-20, when the same work took about 2.5 times as long:

| Corner | Engine, commit | Decks | Core-minutes | Wall on 8 cores | Trials per value | Transients per value |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | first engine, 2f85bb9 | 37 | 27.9 | 4 min 44 s | 8.2 | 10.2 |
| tt_0p70v_25c | settled start, 97cd01f | 36 and 8 leakage states | 22.5 | 4 min 9 s | 8.2 | 10.2 |
| tt_0p50v_m40c_dvth50_direct, no leakage | settled start, reference settling, ab1496f | 36 | 53.7 | 9 min 22 s | 11.1 | 13.1 |
| tt_0p50v_m40c_dvth50_direct, no leakage | settled start, constraint settling, 87d688a | 34 of 36 | 53.1 | 9 min 41 s | 11.1 | 13.1 |

The first engine needed 74.6 core-minutes at tt_0p50v_125c_dvth50_direct (12.0 transients per value) and 112.8 at the cold corner without leakage, where its capacitance deck did not finish (architecture, Budgets). At the cold corner every state first fails plain Newton and gmin stepping, and a failed run is never cached, so every run repeats those attempts.

The seconds per deck kind come from `python -m qualtick.cost DFFHQNx1 tt_0p70v_25c`, one ngspice process at a time and without the cache. The first two columns were run at commit e2d8bf9 (first engine) and ba25dc7 (settled start), the last two on 2026-12-20 after the characterisation runs above, at bbfff09 (bisection) and 7e19b20 (predict and confirm). The leakage DC decks are the same in every run (33.2, 55.7, 22.7 and 23.0 s), so seconds compare only within a pair of runs.

| Deck | First engine: seconds, transients, per transient | Settled start | Bisection, bbfff09 | Predict and confirm, 7e19b20 |
|---|---|---|---|---|
| clock to output, 7 loads at 320 ps | 24.1, 7, 3.44 | 30.5, 7, 4.36 | 9.6, 7, 1.37 | 9.1, 7, 1.30 |
| setup_rising rise_constraint, 7 CLK slews at 320 ps on D | 70.3, 75, 0.94 | 41.3, 75, 0.55 | 17.5, 75, 0.23 | 6.9, 33, 0.21 |
| its shared reference, 7 CLK slews | | | | 2.9, 14, 0.21 |
| hold_rising rise_constraint, 7 CLK slews at 320 ps on D | 60.5, 68, 0.89 | 39.5, 68, 0.58 | 14.6, 68, 0.22 | 6.4, 30, 0.21 |
| its shared reference, 7 CLK slews | | | | 2.5, 14, 0.18 |
| capacitance and passive energy, 7 slews | 5.9, 7, 0.84 | 3.9, 7, 0.56 | 1.7, 7, 0.25 | 1.8, 7, 0.25 |
| leakage walk | 1.3, 1, 1.34 | 2.1, 1, 2.14 | 0.9, 1, 0.88 | 0.9, 1, 0.85 |
| settled start of one state (settling transient and DC point) | | 0.7, 2, 0.35 | 0.3, 2, 0.15 | 0.3, 2, 0.13 |
| leakage DC points, plain Newton start, all 8 states (4 without a solution) | 33.2, 8, 4.16 | 55.7, 8, 6.97 | 22.7, 8, 2.83 | 23.0, 8, 2.88 |

In `cost` the predicted rows have no earlier row, so they are predicted along themselves and take more trials than the rows of a whole library. A search transient costs the same with either search, so the saving is in the count.

The clock-to-output decks step at most (10 ps + 6 ps/fF × load) / 25, between 0.5 and 5 ps, because a 5 ps step lengthened the 19 ps rise transition at 0.72 fF by 4 % (18.45 ps at 0.57 ps steps, 18.44 ps at 0.2 ps, 19.25 ps at 5 ps, at 80 ps input slew).

## Cost of a feature point

`python -m qualtick.cost DFFHQNx1 K --label-grid` characterises DFFHQNx1 on the 3 × 3 label grid (5, 40 and 320 ps by 0.72, 5.76 and 46.08 fF, and 5, 40 and 320 ps on both constraint pins), leakage included and without the cache, as the study will at one feature point. At commit 7e19b20:

| Corner | Core-minutes | Wall on 8 cores | Searches | Trials per value | Transients per value | Seconds per search transient | Fell back to bisection |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1.90 | 51 s | 36 | 8.11 | 8.78 | 0.222 | 23 |
| tt_0p50v_125c_dvth50_direct | 2.46 | 35 s | 36 | 8.75 | 9.42 | 0.326 | 19 |
| tt_0p50v_m40c_dvth50_direct | 6.39 | 217 s | 33 (the D fall hold row at 320 ps on D did not settle) | 10.00 | 10.73 | 0.329 | 23 |

On the label grid a row has three points 8 times apart in slew, and the rules that predict from earlier rows and along a row missed by 5 to 17 ps at tt, so most searches fell back to bisection. The study is to pass each search the fitted model's prediction instead, through the deck's `predictions` argument. An exact prediction ends in 3 trials (`tests/test_search.py::test_exact_prediction_ends_in_four_trials`), which with 24 reference transients for 36 values is 3.7 transients per value. A feature point therefore costs between these two figures, and the model's accuracy sets where.

The cost of the study is sized from these runs as below. Only DFFHQNx1 is measured, so the count of searches for six cells and the weight of SDFHx2 are the architecture's estimates (Budgets). The three corners lie at the edges of the feature box, two of them at its slow low-supply edge, so their mean is taken as pessimistic for the box.

| Item | Without model predictions | With exact predictions | From |
|---|---|---|---|
| DFFHQNx1 search, core-seconds, mean of the three corners | 2.8 | 1.1 | 297 s of search decks over 105 searches; 3.7 transients at 0.29 s |
| searches of one feature point, six cells | 800 DFFHQNx1 searches | 800 | about 470 searches, SDFHx2 runs 2 to 4 times as long |
| searches of one feature point | 38 core-minutes | 14 | |
| other decks of one feature point (clock to output, capacitance, leakage, starts), six cells | 15 core-minutes | 15 | DFFHQNx1's mean of 116 s (core time less search time) × 7.5, with SDFHx2 counted as 2.5 cells |
| one pool point, 9 table points | 52 core-minutes | 29 | |
| one unseen point, 13 table points (grid and the four midpoints) | 75 core-minutes | 42 | 13/9 of a pool point |
| the whole pool of 60 points and the 40 unseen points | 102 core-hours | 57 | |

On 8 cores, 100 core-hours are about 13 hours on the clock, so the study runs in the background over several issues, cheapest cells first. These core-seconds come from a machine that ran the same decks about 2.5 times faster than earlier on 2026-12-20, so the transients per value are the figures to carry to another machine.

## Second simulations

The project's own checks of figures that `signoff` compares only roughly were printed by `python -m pytest -s tests` at commit a45e264. D's rise capacitance, 0.5602 fF by charge over swing from the settled start, is 0.4322 fF by the time constant of a 20 kΩ charging resistor, a 23 % spread against the test's bound of 25 % (21 % with the first engine's 0.5452 fF). The leakage of the state CLK high, D low, QN high is 147.1 pW at the DC point and 156.2 pW after a 20 ns transient from the same nets. Internal energy of QN changes by at most 0.12 fJ between 0.72 and 46.08 fF (rise energy at 5 ps: 1.001 and 0.882 fJ), against 22.2 fJ of load CV² over that range, so no load energy is left in it.

## Leakage start methods

The leakage of a state is the VDD current of a DC operating point started from the nets of the walk transient. Four of the eight states (CLK low) have no plain Newton solution in ngspice 45 (`python -m qualtick.cost DFFHQNx1 tt_0p70v_25c` at commit e2d8bf9). Two of them converge by gmin stepping to the right stored value, and the two with QN low land in the other stored value that way, so they take a start with `reltol=1e-2`. Every solution counts only when QN holds the level of the stored value. In `tests/test_decks.py::test_leakage_start_methods_agree` at commit 50c3397, the relaxed start gave 145.8 pW where the default gives 147.1 pW (CLK high, D low, QN high), and 165.5 pW where gmin stepping gives 174.4 pW (CLK low, D low, QN high). The library keeps the gmin value for that state. Leakage at the cold corners is not measured yet.

## Open items

Minimum pulse width of CLK is not measured yet. A pulse narrower than 1.33 times the slew cannot be made of two whole driver-waveform edges, and the kit's own table reaches the slew itself at 40 ps and above, so the decks need truncated pulses first.
