# Engine report

Six cells are characterised directly on the kit's 7 × 7 index at TT, 0.70 V, 25 °C, with no threshold shift: the flops DFFHQNx1 and DFFHQx4, the latch DHLx1, the clock gate ICGx2, the scan flop SDFHx2 and the set-reset flop DFFASRHQNx1. Their labels are in `data/direct/tt_0p70v_25c/`, and the library is written from them by `python -m qualtick liberty --corner tt_0p70v_25c --cells DFFHQNx1 DFFHQx4 DHLx1 ICGx2 SDFHx2 DFFASRHQNx1`. Every deck starts from a settled state, every setup and hold value comes from the predict-and-confirm search with a reference shared along its table, and every constraint entry was searched from the settled and the conditioned start (Two starts); five of the six cells are now labelled from a short, a long and the settled start, the second and third decided by one trial where it passes, and SDFHx2 keeps the two starts (Three starts). The same six cells are characterised at the two hot corners, tt_0p55v_125c_dvth40_direct and tt_0p50v_125c_dvth50_direct (Hot direct libraries). Most of the engine was worked out on DFFHQNx1, whose timing and capacitance decks also run at the cold corner tt_0p50v_m40c_dvth50_direct, with labels measured for cost but not committed. The figures of the first engine were taken on 2026-12-19 and all others on the 8-core session machine on 2026-12-20. The search figures come from runs later on that day than the settled-start figures, when the machine ran faster: the settled-start code took 9.0 core-minutes for the DFFHQNx1 library there, where its labels had taken 22.5 before, with the same 1,604 trials (see Cost). Compare core-minutes only within one of the tables below.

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

## Latch, clock gate and x4 flop

Each cell description in `qualtick/cells/` names, for every constraint table, the event that decides a trial, and the decks follow from it. A trial whose correct result is an output edge passes when that edge comes within the pushout limit and the output then holds its new rail. A trial whose correct result leaves the output still passes when the output stays within 10 % of its rail over the whole window.

| Cell | Constraint tables | Event | Window of the glitch bound | Reference |
|---|---|---|---|---|
| DFFHQx4 | D setup and hold, both edges | clock to Q | | per table and CLK slew, shared by the D slews |
| DHLx1 | D setup_falling, both edges | D to Q, and Q holds the new value 240 ps past the closing edge | | per table and D slew, shared by the CLK slews |
| DHLx1 | D hold_falling, both edges | glitch bound on Q | from the start until 240 ps after both the closing edge and the D edge | none |
| ICGx2 | ENA and SE setup rise and hold fall | clock to GCLK, a full pulse | | per table and CLK slew |
| ICGx2 | ENA and SE setup fall and hold rise | glitch bound on GCLK | the whole clock-high phase, from the start of the rising edge to the end of the falling one | none |

ENA is searched with SE low and SE with ENA low, the one state of the other pin that leaves the searched pin in control, so each ICGx2 table has a single side state and is written without `when`. The latch starts its setup and hold decks with CLK high and the clock gate with CLK low, and in both the stored value is the one that the open latch passes (`transparent` in the description). A description whose event does not fit its logic, such as a glitch bound for a table whose passing result moves the output, is refused before any deck runs.

The peak of a glitch is the verdict, so glitch trials step at most 1 ps. With a 5 ps step the peak of Q at DHLx1's D rise hold (320 ps on D, 40 ps on CLK) read 0.0696 V where 2 ps gave 0.0736 V, 1 ps 0.0746 V and 0.5 ps 0.0749 V, so a 5 ps step would have put that hold 0.25 ps low (probe on 2026-12-20, not kept). The regenerative latch of ICGx2 makes runt GCLK pulses only in a window of about 0.01 ps of ENA skew: `tests/test_latch_gate.py::test_runt_gclk_pulse_fails_the_trial` found one of 0.18 V at 53.0016 ps (80 ps on ENA, 40 ps on CLK), where the deck's own trial fails, while at the setup of 59.5 ps it passes.

The labels come from `python -m qualtick characterise --cell C --corner tt_0p70v_25c` with an empty cache, DFFHQx4 at commit c7d07c7 and DHLx1 and ICGx2 at eb27210, on the same machine on 2026-12-20:

| Cell | Constraint values | Trials per value | Transients per value | Fell back to bisection | Wall on 8 cores | User core-minutes |
|---|---|---|---|---|---|---|
| DFFHQNx1 (7e19b20, for comparison) | 196 | 3.48 | 3.77 | 9 | 68 s | 3.5 |
| DFFHQx4 | 196 | 3.43 | 3.71 | 6 | 110 s | 5.9 |
| DHLx1 | 196 | 4.07 | 4.21 | 39 | 61 s | 3.8 |
| ICGx2 | 392 | 3.66 | 3.80 | 44 | 116 s | 9.9 |

Each plain-transient test of `tests/test_latch_gate.py` runs a transient from a DC point with node sets, not from the deck's pinned nets, at the found value and 1 ps short of it, and judges it by its own measures. At commit 7ab48b3 (`python -m pytest -s tests/test_latch_gate.py`):

| Search, 40 ps on CLK | Found | At the value | 1 ps short |
|---|---|---|---|
| DHLx1 D rise setup, 5 ps on D | -11.25 ps | D to Q 24.73 ps, limit 25.16 ps, Q high after closing | D to Q 27.34 ps, beyond the limit |
| DHLx1 D rise setup, 320 ps on D | 28.0 ps | D to Q 65.77 ps, limit 66.02 ps, Q high after closing | D to Q 68.73 ps, beyond the limit |
| DHLx1 D rise hold, 5 ps on D | 14.75 ps | Q peak 0.067 V | Q peak 0.181 V |
| DHLx1 D rise hold, 320 ps on D | -20.5 ps | Q peak 0.068 V | Q peak 0.097 V |
| ICGx2 ENA fall setup, 80 ps on ENA | 49.25 ps | GCLK peak 0.002 V | GCLK peak 0.731 V, a full pulse |
| ICGx2 ENA fall hold, 80 ps on ENA | -40.5 ps | CLK to GCLK 24.43 ps, limit 24.66 ps, full pulse | CLK to GCLK 25.64 ps, beyond the limit |

The glitch bound is 0.07 V, 10 % of the supply. The latch's setup decides on the D-to-Q delay, whose far-skew reference grows with the D slew (22.87 ps at 5 ps on D and 60.02 ps at 320 ps, in the run above), so the latch keeps one reference per D slew and output edge, shared by the CLK slews of its row.

## Kit comparison of the four cells

`signoff run signoff/qualtick.toml` at commit 7ab48b3, on the library written from the labels above, ended in SIGNOFF OPEN with lock, logic (4 of 4 cells), reference, arcs (97 of 97) and faults (3 of 3) passing, and liberty open only for SDFHx2, DFFASRHQNx1 and the corners with no library. Its delay and slew median against the kit's TT tables is 4.05 % over 980 entries (DFFHQx4 furthest, at 4.9 %), and its constraint median 16.06 %. `python -m qualtick.kitcompare tt_0p70v_25c DFFHQNx1 DFFHQx4 DHLx1 ICGx2` at the same commit gave 16.1 % (bound 25 %):

| Cell | Entries | Median error against the kit |
|---|---|---|
| DFFHQNx1 | 196 | 24.1 % |
| DFFHQx4 | 196 | 19.7 % |
| DHLx1 | 196 | 12.9 % |
| ICGx2 | 392 | 10.9 % |

The largest departures are ICGx2's hold with no GCLK pulse (ENA rise hold -30.25 ps at 5 ps on both pins, where the kit gives -9.9 ps). By the glitch bound, ENA may rise up to 30 ps before CLK without a GCLK pulse of 10 % of the supply, because ENA must cross the open latch before the rising edge closes it. The kit's characteriser uses a rule that is not documented in its Liberty. In the arcs check, `signoff` found that the cell works 2 ps beyond each setup and hold it chose of the three new cells, ICGx2's ENA rise hold of -38.25 ps at 10 ps on ENA and 40 ps on CLK included, and is disturbed 30 % short of each.

## Two starts

Every constraint entry of the six cells at tt is searched from the settled start and from the conditioned start, one clock cycle ahead of the measured edge (README, Measurement), and the library takes the larger value. The labels were made with an empty cache by `python -m qualtick characterise --cell C --corner tt_0p70v_25c --no-cache`, DFFHQNx1, DFFHQx4, DHLx1 and ICGx2 with the code of commit 23676a6 and SDFHx2 and DFFASRHQNx1 with that of ff779d9, whose constraint decks differ only in the settling-deadline check (a deadline past the window fails). The run line of each label file names that commit, because a second pass with the cache at the commit wrote the file and took every deck from the first run. The settled values of all six cells equal the committed labels of b8fd361 at every entry, so only the conditioned values are new.

### Difference per table

`python -m qualtick.starts tt_0p70v_25c DFFHQNx1 DFFHQx4 DHLx1 ICGx2 SDFHx2 DFFASRHQNx1` gives, per table, the count of entries where each start gives the larger value, the median of conditioned less settled and its largest magnitude with the D and CLK slews where it lies (the command wrote the table below):

| cell | table | conditioned larger | settled larger | median (ps) | largest (ps) at D/CLK slew |
|---|---|---|---|---|---|
| DFFHQNx1 | D setup_rising rise_constraint | 10 of 49 | 0 | +0.00 | +0.25 at 5/5 |
| DFFHQNx1 | D setup_rising fall_constraint | 49 of 49 | 0 | +2.00 | +3.50 at 320/160 |
| DFFHQNx1 | D hold_rising rise_constraint | 49 of 49 | 0 | +0.75 | +1.50 at 40/320 |
| DFFHQNx1 | D hold_rising fall_constraint | 49 of 49 | 0 | +0.75 | +2.25 at 320/80 |
| DFFHQx4 | D setup_rising rise_constraint | 2 of 49 | 1 | +0.00 | +0.25 at 10/5 |
| DFFHQx4 | D setup_rising fall_constraint | 49 of 49 | 0 | +2.00 | +3.75 at 320/5 |
| DFFHQx4 | D hold_rising rise_constraint | 49 of 49 | 0 | +1.00 | +1.50 at 40/160 |
| DFFHQx4 | D hold_rising fall_constraint | 49 of 49 | 0 | +1.00 | +2.25 at 320/80 |
| DHLx1 | D setup_falling rise_constraint | 1 of 49 | 23 | +0.00 | -0.50 at 160/5 |
| DHLx1 | D setup_falling fall_constraint | 15 of 49 | 26 | -0.25 | +1.00 at 320/5 |
| DHLx1 | D hold_falling rise_constraint | 45 of 49 | 0 | +0.25 | +0.75 at 80/5 |
| DHLx1 | D hold_falling fall_constraint | 34 of 49 | 0 | +0.25 | +0.75 at 5/160 |
| ICGx2 | ENA setup_rising rise_constraint when !SE | 49 of 49 | 0 | +0.50 | +0.75 at 20/320 |
| ICGx2 | ENA setup_rising fall_constraint when !SE | 34 of 49 | 0 | +0.25 | +0.50 at 40/5 |
| ICGx2 | ENA hold_rising rise_constraint when !SE | 49 of 49 | 0 | +0.75 | +1.50 at 320/320 |
| ICGx2 | ENA hold_rising fall_constraint when !SE | 49 of 49 | 0 | +1.00 | +1.50 at 5/320 |
| ICGx2 | SE setup_rising rise_constraint when !ENA | 47 of 49 | 0 | +0.50 | +1.00 at 80/10 |
| ICGx2 | SE setup_rising fall_constraint when !ENA | 27 of 49 | 0 | +0.25 | +0.50 at 10/5 |
| ICGx2 | SE hold_rising rise_constraint when !ENA | 49 of 49 | 0 | +0.75 | +1.50 at 160/320 |
| ICGx2 | SE hold_rising fall_constraint when !ENA | 49 of 49 | 0 | +1.25 | +1.75 at 5/320 |
| SDFHx2 | D setup_rising rise_constraint when (!SE * !SI) | 13 of 49 | 0 | +0.00 | +0.25 at 5/20 |
| SDFHx2 | D setup_rising fall_constraint when (!SE * !SI) | 49 of 49 | 0 | +2.25 | +3.25 at 320/40 |
| SDFHx2 | D setup_rising rise_constraint when (!SE * SI) | 16 of 49 | 0 | +0.00 | +0.25 at 5/5 |
| SDFHx2 | D setup_rising fall_constraint when (!SE * SI) | 49 of 49 | 0 | +3.00 | +3.75 at 320/160 |
| SDFHx2 | D hold_rising rise_constraint when (!SE * !SI) | 48 of 49 | 0 | +0.25 | +0.50 at 5/320 |
| SDFHx2 | D hold_rising fall_constraint when (!SE * !SI) | 49 of 49 | 0 | +2.75 | +5.75 at 320/20 |
| SDFHx2 | D hold_rising rise_constraint when (!SE * SI) | 49 of 49 | 0 | +0.50 | +0.75 at 5/320 |
| SDFHx2 | D hold_rising fall_constraint when (!SE * SI) | 49 of 49 | 0 | +3.00 | +6.00 at 320/10 |
| SDFHx2 | SE setup_rising rise_constraint when (!D * SI) | 19 of 49 | 0 | +0.00 | +0.25 at 5/5 |
| SDFHx2 | SE setup_rising fall_constraint when (!D * SI) | 49 of 49 | 0 | +2.75 | +3.75 at 320/160 |
| SDFHx2 | SE setup_rising rise_constraint when (D * !SI) | 49 of 49 | 0 | +2.75 | +3.25 at 5/10 |
| SDFHx2 | SE setup_rising fall_constraint when (D * !SI) | 9 of 49 | 9 | +0.00 | +0.25 at 5/5 |
| SDFHx2 | SE hold_rising rise_constraint when (!D * SI) | 49 of 49 | 0 | +0.50 | +1.00 at 80/320 |
| SDFHx2 | SE hold_rising fall_constraint when (!D * SI) | 49 of 49 | 0 | +2.25 | +3.25 at 320/10 |
| SDFHx2 | SE hold_rising rise_constraint when (D * !SI) | 49 of 49 | 0 | +3.00 | +3.75 at 320/160 |
| SDFHx2 | SE hold_rising fall_constraint when (D * !SI) | 49 of 49 | 0 | +0.75 | +1.00 at 5/160 |
| SDFHx2 | SI setup_rising rise_constraint when (!D * SE) | 14 of 49 | 0 | +0.00 | +0.25 at 5/5 |
| SDFHx2 | SI setup_rising fall_constraint when (!D * SE) | 49 of 49 | 0 | +2.25 | +3.50 at 320/160 |
| SDFHx2 | SI setup_rising rise_constraint when (D * SE) | 15 of 49 | 0 | +0.00 | +0.25 at 5/10 |
| SDFHx2 | SI setup_rising fall_constraint when (D * SE) | 49 of 49 | 0 | +2.75 | +3.75 at 320/80 |
| SDFHx2 | SI hold_rising rise_constraint when (!D * SE) | 49 of 49 | 0 | +0.50 | +0.75 at 40/320 |
| SDFHx2 | SI hold_rising fall_constraint when (!D * SE) | 49 of 49 | 0 | +2.00 | +3.25 at 320/10 |
| SDFHx2 | SI hold_rising rise_constraint when (D * SE) | 49 of 49 | 0 | +0.50 | +0.75 at 5/160 |
| SDFHx2 | SI hold_rising fall_constraint when (D * SE) | 49 of 49 | 0 | +2.25 | +3.75 at 320/20 |
| DFFASRHQNx1 | D setup_rising rise_constraint | 24 of 49 | 0 | +0.00 | +0.25 at 5/5 |
| DFFASRHQNx1 | D setup_rising fall_constraint | 49 of 49 | 0 | +3.00 | +4.75 at 320/320 |
| DFFASRHQNx1 | D hold_rising rise_constraint | 49 of 49 | 0 | +0.75 | +1.50 at 80/320 |
| DFFASRHQNx1 | D hold_rising fall_constraint | 49 of 49 | 0 | +1.25 | +3.75 at 320/80 |

Over the 2352 entries the conditioned start is larger at 1892, the settled start at 59 (DHLx1 setup at 49, DFFHQx4 and SDFHx2 at one and nine), and the median difference is +0.75 ps, from −0.75 to +6.0 ps. The conditioned start moves every flop's D fall setup by 2 to 3 ps and its hold by 0.75 to 3 ps, while D rise setup holds within 0.25 ps, as the bench of the review found. On the latch the two starts lie within 1 ps, and the settled start is the larger at a quarter of the setup entries, so neither can be dropped.

The half period was set at 550 ps times the corner's speed factor, the bench's cycle. Doubling it leaves DFFHQNx1's D fall setup at 80 ps on D and 20 ps on CLK at 12.5 ps (`tests/test_history.py::test_doubled_half_period_moves_setup_by_less_than_a_quarter_ps`, in every CI run). A probe script on the code of 23676a6, not committed, found DFFHQNx1 D rise hold at 20 and 40 ps (−2.25 ps) and DHLx1 D fall setup at 40 and 40 ps (17.75 ps) unmoved by the doubling as well.

### The review's bench points

| Entry of DFFHQNx1 | Settled start (before) | Conditioned start | Written | Review's bench | Kit |
|---|---|---|---|---|---|
| D fall setup at 80 ps on D, 20 ps on CLK | 10.25 ps | 12.5 ps | 12.5 ps | 12.56 ps | 12.70 ps |
| D fall setup at 20 ps on D, 40 ps on CLK | −7.5 ps | −5.5 ps | −5.5 ps | −5.56 ps | −6.08 ps |
| D rise hold at 20 ps on D, 40 ps on CLK | −3.0 ps | −2.25 ps | −2.25 ps | −2.125 ps | |

`tests/test_history.py::test_written_value_against_a_plain_transient_with_a_conditioning_cycle` runs DFFHQNx1 from its own DC point with no node set through one clock cycle (550 ps high and low) and then the measured edge, at a 0.5 ps step, with the pass rule of the decks and a reference at the deck's far skew. At 20 and 40 ps the setup passes at −5.5 ps (66.606 ps against the limit 66.691 ps) and fails at −6.5 ps, and the hold passes at −2.25 ps (65.755 against 66.681 ps) and fails at −3.25 ps, where the new value is captured. At 80 and 20 ps the setup fails at the written 12.5 ps by 0.017 ps of delay (60.122 ps against the limit 60.103 ps, from a reference of 54.641 ps where the deck's is 54.796 ps), and fails at 11.5 ps. At a 5 ps step, the decks' own, the same transient gives 54.708 and 60.071 ps and passes. The plain transient's crossing therefore lies about 0.02 ps above the written value, inside the search's 0.25 ps grid, and the case stays in the test as a listed miss.

### Kit comparison before and after

The kit's TT tables were made with clocked histories, and the conditioned values come closer to them. `python -m qualtick.kitcompare tt_0p70v_25c --start settled` reproduces the figures before this change, and the default (the larger start, as written) gives those after:

| Cell | Entries | Settled start (before) | As written (after) | `signoff` reference after |
|---|---|---|---|---|
| DFFHQNx1 | 196 | 24.1 % | 17.9 % | 17.94 % |
| DFFHQx4 | 196 | 19.7 % | 15.7 % | 15.72 % |
| DHLx1 | 196 | 12.9 % | 12.7 % | 12.76 % |
| ICGx2 | 392 | 10.9 % | 9.6 % | 9.64 % |
| four cells | 980 | 16.1 % | 13.7 % | 13.66 % |
| SDFHx2 | 1078 | 12.9 % | 13.5 % | |
| DFFASRHQNx1 | 196 | 16.5 % | 15.2 % | |
| six cells | 2254 | 14.6 % | 13.7 % | 13.81 % |

`signoff`'s constraint median was 16.06 % for the four cells at bc0c3fd. The `signoff` figures after come from `signoff run signoff/qualtick.toml` on the six-cell library at 59faf11 (labels as above, library from them) and from `--only reference` on libraries of the four cells and of each alone, written from the same labels. SDFHx2 moves away from the kit because its conditioned D and SI hold rise by up to 6 ps.

### Cost

Transients per value count every trial and two per reference point, split by start. The conditioning cycle is one short transient per table and side state (4 for DFFHQNx1, 24 for SDFHx2). Core-minutes are the user and system time of each `characterise` process, from runs on 2026-12-20 in which five to six characterisations ran at once on the 8 cores (a load of up to 31), so they are higher than an unloaded run gives, and only the transients compare with the settled figures measured earlier (Budgets of the architecture: 3.5, 5.9, 3.8 and 9.9 core-minutes).

| Cell | Values | Transients per value, settled | Conditioned | Both | Fell back to bisection | Core-minutes (loaded machine) | Wall |
|---|---|---|---|---|---|---|---|
| DFFHQNx1 | 392 | 3.77 | 4.54 | 4.15 | 58 | 20.1 | 1205 s |
| DFFHQx4 | 392 | 3.71 | 4.82 | 4.27 | 70 | 28.1 | 1707 s |
| DHLx1 | 392 | 4.21 | 3.22 | 3.72 | 42 | 15.2 | 966 s |
| ICGx2 | 784 | 3.80 | 4.14 | 3.97 | 152 | 62.3 | 2036 s |
| SDFHx2 | 2352 | 3.74 | 5.20 | 4.47 | 494 | 153.3 | 2598 s |
| DFFASRHQNx1 | 392 | 3.74 | 5.15 | 4.45 | 86 | 51.9 | 1716 s |

The settled transients per value equal the earlier figures, because the settled decks are unchanged. The conditioned searches of these runs were predicted at the settled row's answers, which lie 2 to 3 ps below the conditioned answer in the flops' fall setup and hold, so they fell back to bisection more often. The conditioned row is now predicted at the settled answers moved by the previous row's difference between the starts, and it runs beside the next settled row. On DHLx1 that code gave the same 392 values with 596 conditioned trials where the run above took 603, and the other cells were not run with it.

## Scan flop and set-reset flop

SDFHx2 and DFFASRHQNx1 complete the six cells at tt. SDFHx2's D is searched with SE low and SI at either level, SI with SE high and D at either level, and SE with D and SI at opposite levels. The value that a trial on SE must capture follows from the cell's `next_state`, so SE rising with D low and SI high captures 1, and with D high and SI low captures 0. DFFASRHQNx1's delay arcs from RESETN and SETN are measured in every state of the other inputs in which the pin moves QN. The pin leaves its rest level and returns, and the arc's edge is timed from whichever of the two pin edges moves QN. With RESETN held low, SETN falling clears QN (set wins) and SETN rising presets it again.

The labels come from `python -m qualtick characterise --cell C --corner tt_0p70v_25c` with an empty cache, on 2026-12-20. DFFASRHQNx1 ran at commit 9370c97 on three cores while SDFHx2 ran on the other five. That SDFHx2 run stopped on one table (below), and SDFHx2 then ran again at commit e12ae07 on all 8 cores. The two commits differ only in how a stopped trial is run again, and no DFFASRHQNx1 search stopped a trial.

| Cell | Constraint values | Trials per value | Transients per value | Fell back to bisection | Delay decks | Wall | ngspice seconds of the search and reference decks |
|---|---|---|---|---|---|---|---|
| SDFHx2 | 1176 | 3.45 | 3.74 | 48 | 7 | 501 s on 8 cores | 3412 |
| DFFASRHQNx1 | 196 | 3.46 | 3.74 | 9 | 119 | 660 s on 3 cores | 663 |

In SDFHx2's SE fall setup with D high and SI low, every trial at the 5 ps step was stopped by ngspice ("timestep too small") 13.1 ps after the SE edge, whatever the skew, and some were stopped again at 0.2 ps. The same trials ran through at 0.1, 0.5, 1 and 2 ps, and a 0.2 ps step can take 25 times the time points of a 5 ps one. A stopped trial is therefore run again at 1 ps and then at 0.2 ps (0.5 ps and 0.2 ps for glitch trials, which step at 1 ps), and each stop is counted for the runner. The first row of that table took 69 s with 17 trials run again, and its values run from 38.0 ps (5 ps on CLK) to 14.5 ps (320 ps on CLK).

Five of SDFHx2's six constraint arcs have states apart by more than 5 % or 2 ps somewhere in the table, so D setup, SE setup and hold and SI setup and hold carry one table per state with `when` and `sdf_cond`. D hold is written once, from the larger entry of its two states. DFFASRHQNx1's reset and set delays depend on CLK by up to 14 ps (RESETN to QN at 5 ps and 0.72 fF is 50.5 ps with CLK low and 64.7 ps with CLK high), so each of its 16 clear and preset states keeps its own table. D hardly matters (at most 1.1 ps), but the rule splits every state once one pair differs.

The asynchronous delays lie 3 to 6 % above the kit's tables of the same state, at the index points 5 ps and 0.72 fF, 40 ps and 5.76 fF, and 320 ps and 46.08 fF:

| Arc | State | Ours (ps) | Kit's (ps) |
|---|---|---|---|
| RESETN to QN, preset | CLK high | 64.7, 100.9, 298.2 | 61.4, 96.3, 286.4 |
| RESETN to QN, preset | CLK low, D low | 50.5, 87.2, 295.4 | 48.0, 83.5, 286.0 |
| SETN to QN, clear | CLK high, RESETN high | 38.4, 77.5, 269.8 | 36.1, 73.5, 256.2 |
| SETN to QN, preset | CLK high, RESETN low | 42.6, 76.7, 281.9 | 40.3, 72.9, 267.1 |

`signoff` does not simulate SETN with RESETN low ("no allowed input sequence shows them"), so those eight tables have a second simulation of their own. `tests/test_async.py` at commit 05bae19 (`python -m pytest -s tests/test_async.py`) compares, at 40 ps and 5.76 fF, the deck's value with a plain transient that the test writes out itself, without the project's deck code:

| Figure | Deck | Plain transient |
|---|---|---|
| RESETN fall to QN rise, CLK high, D low | 100.862 ps | 100.293 ps |
| QN rise transition, same state | 61.797 ps | 61.768 ps |
| internal energy of that edge, less the load's CV² (2.82 fJ) | 1.2108 fJ | 1.1971 fJ |
| SETN rise to QN rise, RESETN low, CLK high | 76.694 ps | 76.688 ps |

The plain transient clocks a 1 in and waits 1.3 ns, and its delay grows toward the deck's value the longer it waits (100.12 ps after 0.4 ns, 100.45 ps after 3.8 ns). Started from the deck's own settled nets, it gives 100.848 ps. The same test checks that the leakage walk's QN agrees with the `ff` group in every state, with RESETN low, SETN low and both low, and that QN is low when both are asserted.

SETN's edges move QN with 0 stored, so its capacitance and passive energy come from a second capacitance deck with 1 stored. `signoff` found SETN at 0.9839 fF against 0.8299 to 0.8984 fF by charge over swing, within its factor of 1.35, and SETN's rise plus fall energy at 0.4306 fJ against 0.4441 fJ.

## Kit comparison of the six cells

`python -m qualtick.kitcompare tt_0p70v_25c` compares each constraint table as written with the kit's table of the same `when`, and a merged table with the kit's table without `when`. With the labels above it gave 14.6 % over 2254 entries (bound 25 %):

| Cell | Entries | Median error against the kit |
|---|---|---|
| DFFHQNx1 | 196 | 24.1 % |
| DFFHQx4 | 196 | 19.7 % |
| DHLx1 | 196 | 12.9 % |
| ICGx2 | 392 | 10.9 % |
| SDFHx2 | 1078 | 12.9 % |
| DFFASRHQNx1 | 196 | 16.5 % |

`tests/test_kitcompare.py::test_stored_constraints_within_the_bound` holds this figure in CI.

`signoff run signoff/qualtick.toml` at commit d32d4b3, on the library of the six cells written from these labels, ended in SIGNOFF OPEN. Lock, logic (6 of 6 cells), reference, arcs (197 of 197) and faults (5 of 5) passed, and liberty was open only for the corners without a library. Its delay and slew median against the kit is 3.98 % over 2940 entries (DFFHQx4 furthest, at 4.9 %), and its constraint median 14.64 %. The arcs check found the cell working 2 ps beyond each setup and hold it chose (2 to 3.5 ps where the table value is larger) and disturbed 30 % short, in every side state of SDFHx2 (SE fall setup with D high: 69.25 ps at 20 ps on CLK and 160 ps on SE, works at 72.71 ps). The new fault, SDFHx2's setup and hold tables exchanged in the writer, was caught by arcs at SE rise setup with D low and SI high (the table gave -13.75 ps, where the cell still fails at -11.75 ps). `signoff` noted no missing arc, although DFFASRHQNx1 has no recovery, removal, pulse width or non-sequential tables yet (on `signoff/pending`).

## Whole written index

Every feature point is labelled on the kit's 7 × 7 index, as a direct library is, and nothing is expanded. A label file whose header holds another grid, or a row off its header's index, fails to load (`tests/test_dataset.py`). `qualtick/table.py` keeps only the bilinear lookup that OpenSTA applies.

The expansion was measured before it was dropped. `python -m qualtick.table tt_0p70v_25c DFFHQNx1 DFFHQx4 DHLx1 ICGx2` at commit 7ab48b3 expanded each direct table from its label points by a quadratic per axis (in the logarithm of a transition, linear in a load) and compared it with the direct value at every other written point, a miss being an error over 5 % or 2 ps, and for energy over 5 % of the table's largest magnitude. On the first 3 × 3 grid (5, 40 and 320 ps by 0.72, 5.76 and 46.08 fF, and 5, 40 and 320 ps on both constraint pins):

| Table kind | Off-grid points | Misses | Worst error | Where |
|---|---|---|---|---|
| delay | 400 | 27 | +15.2 ps | DFFHQNx1 QN fall at 5 ps, 23.04 fF |
| transition | 400 | 0 | -7.89 ps (0.75 of the bound) | ICGx2 GCLK rise at 320 ps, 46.08 fF |
| setup | 400 | 39 | +5.31 ps | DHLx1 D fall setup at 160 ps on D, 320 ps on CLK |
| hold | 400 | 16 | +3.24 ps | ICGx2 SE rise hold at 10 ps, 10 ps |
| internal energy | 400 | 34 | 17.5 % of the table's largest | ICGx2 GCLK rise at 5 ps, 46.08 fF |
| passive energy | 72 | 4 | 9.16 % | ICGx2 CLK rise at 160 ps |
| capacitance | 72 | 0 | 0.65 % | DHLx1 CLK fall at 20 ps |

Grids grown from these by the kit index points that most reduced the worst error (25 delay, 25 setup and 12 hold points) passed at tt. At the review of the constraint history, DHLx1, ICGx2 and DFFHQx4 were characterised at tt_0p50v_125c_dvth50_direct with the project's own command, and on the same grown grids they missed by 1.21 times the bound on delay, 1.63 on setup and 4.64 on hold (DFFHQx4 alone 1.56 on setup and 3.27 on hold). The smallest grid on which DHLx1's hold passed there held 30 of its 49 points, and linear or square-root slew axes, or expanding the difference or ratio to the tt table, did no better. Those labels are not committed.

## Cost of the six cells

`python -m qualtick.cost C K --survey` at commit 7ab48b3 runs, one ngspice process after another and without the cache, one clock-to-output point at the largest slew and load and, for each constraint arc of the cell, one rise_constraint search at 320 ps on both pins, first by bisection and then predicted at the bisection's answer. Core-seconds are the ngspice processes' user and system time, and a search's include its reference deck (2 transients) where it has one. Eleven of the twelve runs ran eight at a time on 2026-12-20, and the twelfth is described below the table. SDFHx2 and DFFASRHQNx1 are described only as far as their D arcs, with SE and SI low and RESETN and SETN high.

| Cell | Run | tt_0p70v_25c: core-s, transients | tt_0p50v_125c_dvth50_direct: core-s, transients |
|---|---|---|---|
| DFFHQNx1 | CLK to QN rising_edge at 320 ps, 46.08 fF | 0.6, 1 | 2.1, 1 |
| DFFHQNx1 | D setup_rising rise_constraint (clock to output), bisection | 2.4, 12 (10.75 ps) | 4.5, 14 (60.25 ps) |
| DFFHQNx1 | D setup_rising rise_constraint (clock to output), predicted at that value | 1.0, 5 (10.75 ps) | 1.5, 5 (60.25 ps) |
| DFFHQNx1 | D hold_rising rise_constraint (clock to output), bisection | 2.5, 12 (-6.5 ps) | 3.8, 13 (-35.25 ps) |
| DFFHQNx1 | D hold_rising rise_constraint (clock to output), predicted at that value | 1.0, 5 (-6.5 ps) | 1.4, 5 (-35.25 ps) |
| DFFHQx4 | CLK to Q rising_edge at 320 ps, 92.16 fF | 1.1, 1 | 3.5, 1 |
| DFFHQx4 | D setup_rising rise_constraint (clock to output), bisection | 3.4, 12 (11.25 ps) | 6.0, 14 (60.5 ps) |
| DFFHQx4 | D setup_rising rise_constraint (clock to output), predicted at that value | 1.4, 5 (11.25 ps) | 2.0, 5 (60.5 ps) |
| DFFHQx4 | D hold_rising rise_constraint (clock to output), bisection | 3.3, 12 (-6.25 ps) | 5.6, 14 (-34.75 ps) |
| DFFHQx4 | D hold_rising rise_constraint (clock to output), predicted at that value | 1.4, 5 (-6.25 ps) | 2.0, 5 (-34.75 ps) |
| DHLx1 | CLK to Q rising_edge at 320 ps, 46.08 fF | 0.4, 1 | 1.2, 1 |
| DHLx1 | D setup_falling rise_constraint (data to output), bisection | 1.5, 12 (-16.75 ps) | 2.4, 14 (5.5 ps) |
| DHLx1 | D setup_falling rise_constraint (data to output), predicted at that value | 0.7, 5 (-16.75 ps) | 1.0, 5 (5.5 ps) |
| DHLx1 | D hold_falling rise_constraint (glitch), bisection | 4.6, 10 (24.5 ps) | 8.8, 12 (13.25 ps) |
| DHLx1 | D hold_falling rise_constraint (glitch), predicted at that value | 1.3, 3 (24.5 ps) | 2.3, 3 (13.25 ps) |
| ICGx2 | CLK to GCLK combinational at 320 ps, 92.16 fF | 0.4, 1 | 1.3, 1 |
| ICGx2 | ENA setup_rising rise_constraint (clock to output) when !SE, bisection | 2.7, 13 (127 ps) | 4.5, 14 (285.25 ps) |
| ICGx2 | ENA setup_rising rise_constraint (clock to output) when !SE, predicted at that value | 1.1, 5 (127 ps) | 1.5, 5 (285.25 ps) |
| ICGx2 | ENA hold_rising rise_constraint (glitch) when !SE, bisection | 12.1, 12 (-115.25 ps) | 22.3, 14 (-265 ps) |
| ICGx2 | ENA hold_rising rise_constraint (glitch) when !SE, predicted at that value | 3.6, 3 (-115.25 ps) | 5.1, 3 (-265 ps) |
| ICGx2 | SE setup_rising rise_constraint (clock to output) when !ENA, bisection | 3.5, 13 (130.75 ps) | 5.4, 15 (290.25 ps) |
| ICGx2 | SE setup_rising rise_constraint (clock to output) when !ENA, predicted at that value | 1.2, 5 (130.75 ps) | 1.7, 5 (290.25 ps) |
| ICGx2 | SE hold_rising rise_constraint (glitch) when !ENA, bisection | 12.9, 12 (-119.25 ps) | 23.8, 14 (-270.25 ps) |
| ICGx2 | SE hold_rising rise_constraint (glitch) when !ENA, predicted at that value | 3.1, 3 (-119.25 ps) | 4.7, 3 (-270.25 ps) |
| SDFHx2 | CLK to QN rising_edge at 320 ps, 92.16 fF | 1.3, 1 | 4.3, 1* |
| SDFHx2 | D setup_rising rise_constraint (clock to output) when (!SE * !SI), bisection | 5.4, 13 (33.75 ps) | 6.7, 14 (95.75 ps)* |
| SDFHx2 | D setup_rising rise_constraint (clock to output) when (!SE * !SI), predicted at that value | 1.9, 5 (33.75 ps) | 2.5, 5 (95.75 ps)* |
| SDFHx2 | D hold_rising rise_constraint (clock to output) when (!SE * !SI), bisection | 4.4, 12 (-27.5 ps) | 6.0, 14 (-67 ps)* |
| SDFHx2 | D hold_rising rise_constraint (clock to output) when (!SE * !SI), predicted at that value | 1.7, 5 (-27.5 ps) | 2.1, 5 (-67 ps)* |
| DFFASRHQNx1 | CLK to QN rising_edge at 320 ps, 46.08 fF | 1.1, 1 | 3.0, 1 |
| DFFASRHQNx1 | D setup_rising rise_constraint (clock to output), bisection | 4.1, 12 (14.75 ps) | 7.3, 14 (70.5 ps) |
| DFFASRHQNx1 | D setup_rising rise_constraint (clock to output), predicted at that value | 1.6, 5 (14.75 ps) | 2.9, 5 (70.5 ps) |
| DFFASRHQNx1 | D hold_rising rise_constraint (clock to output), bisection | 4.8, 12 (-11.5 ps) | 6.6, 14 (-48 ps) |
| DFFASRHQNx1 | D hold_rising rise_constraint (clock to output), predicted at that value | 2.0, 5 (-11.5 ps) | 2.4, 5 (-48 ps) |

A glitch-bound trial costs about 1 core-second at tt against 0.2 to 0.3 for a trial that decides on an edge, because it steps at most 1 ps over the whole window. ICGx2's hold searches with no pulse are therefore its most costly, and at 0.50 V the ICGx2 constraints reach 285 ps. The predicted searches end in 5 transients with an edge (reference included) and in 3 on the glitch bound. SDFHx2 takes about twice the core-seconds of DFFHQNx1 per search at tt.

The SDFHx2 figures at tt_0p50v_125c_dvth50_direct (marked *) were not measured with the committed code. Its leakage walk, the transient from a `uic` power-up that supplies every settled start and runs at ngspice's default tolerances, advanced with steps of about 1e-14 s from 0.913 ns on and was stopped after 8 core-minutes. With `.options method=gear` it reached 5.95 ns in 100 s at the same crawl, and with the timing decks' `abstol=1e-11` it finished in 1.7 s (probes on 2026-12-20, not kept). The starred row comes from a survey run with that abstol in the walk. The change was not kept, because on DFFHQNx1 at tt the new walk's nets moved the DC leakage of six of its eight states by up to 2.3 % (198.0 to 193.5 pW), changed the start method of two states, and moved four constraint values by one 0.25 ps step (characterise with the change, compared with the committed labels). Since commit 30452c6 the walk takes at most 10000 time points, and one that uses them up is run again at `abstol=1e-11`, so only SDFHx2's walks at the two hot corners take the second tolerance and the DFFHQNx1 labels above are unchanged (Hot direct libraries).

On the label grid in use (see Table expansion), `python -m qualtick.cost C tt_0p70v_25c --label-grid` at commit 7ab48b3, each run alone on 8 cores on 2026-12-20, gave:

| Cell | Core-minutes | Wall on 8 cores | Searches | Trials per value | Transients per value | Seconds per search transient | Fell back |
|---|---|---|---|---|---|---|---|
| DFFHQNx1 | 2.77 | 65 s | 74 | 5.50 | 5.99 | 0.251 | 26 |
| DFFHQx4 | 3.12 | 78 s | 74 | 5.53 | 6.01 | 0.260 | 26 |
| DHLx1 | 2.21 | 37 s | 74 | 6.64 | 6.91 | 0.217 | 40 |
| ICGx2 | 7.26 | 100 s | 143 of 148 | 5.38 | 5.64 | 0.534 | 42 |
| ICGx2, at 3ab940c with stopped trials run again | 5.78 | 80 s | 148 | 5.38 | 5.62 | 0.400 | 43 |

DFFHQNx1 took 1.90 core-minutes and 36 searches on the 3 × 3 grid at 7e19b20 (see Cost of a feature point). In the ICGx2 run at 7ab48b3, the row of SE rise setup at 5 ps on SE failed: the trial at 94 ps (320 ps on CLK) stopped with ngspice's `Timestep too small` at node `n_m0_d` of the clock gate's latch, near the skew where the latch balances, and a deck whose log holds such an error was refused whole. The search had taken the stopped trial as failing and ended at 94.25 ps. Run again at a 2 ps or 1 ps step, the same deck ended at 91.5 ps with no stop. Since commit 0171f6c a trial transient that ngspice stops short is run once more at a 0.2 ps step and counted in the search's RESULT line, the runner accepts a log only when its stopped transients match those counts, and a trial stopped twice fails its search (code 8). `tests/test_latch_gate.py::test_stopped_trial_is_run_again` runs that row: the trial was run again once, and all five values equal the 7 × 7 labels (91.75 ps at 320 ps on CLK).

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

`python -m qualtick.cost DFFHQNx1 K --label-grid` (since renamed `--feature-point`, which now labels the whole 7 × 7 index) characterised DFFHQNx1 on the 3 × 3 label grid (5, 40 and 320 ps by 0.72, 5.76 and 46.08 fF, and 5, 40 and 320 ps on both constraint pins), leakage included and without the cache, as the study will at one feature point. At commit 7e19b20:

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

On the label grid then in use the four characterised cells cost 13.9 core-minutes at tt for one feature point (2.77, 3.12, 2.21 and 5.78, Cost of the six cells), against 1.90 for DFFHQNx1 alone on the 3 × 3 grid. A feature point is now the whole 7 × 7 index with both constraint starts, whose cost at tt is in Two starts, so the study is to be sized again from those figures.

## Second simulations

The project's own checks of figures that `signoff` compares only roughly were printed by `python -m pytest -s tests` at commit a45e264. D's rise capacitance, 0.5602 fF by charge over swing from the settled start, is 0.4322 fF by the time constant of a 20 kΩ charging resistor, a 23 % spread against the test's bound of 25 % (21 % with the first engine's 0.5452 fF). The leakage of the state CLK high, D low, QN high was 147.1 pW at the DC point and 156.2 pW after a 20 ns transient from the same nets. With the leakage now from the continuation of the long idle, `tests/test_leakage.py` compares it with a second simulation at each end of the box: at tt the continuation of CLK and D high with 0 stored gave 228.8 pA against 229.19 pA from Newton DC at the same nets, and at 0.50 V, −40 °C the same state gave 21.44 pA, and 21.46 pA from a 20 ms idle whose three nets that still moved between 1 and 10 ms started at the other rail (`python -m pytest -s tests/test_leakage.py` on the code of 3cf3349, 2026-12-21). Internal energy of QN changes by at most 0.12 fJ between 0.72 and 46.08 fF (rise energy at 5 ps: 1.001 and 0.882 fJ), against 22.2 fJ of load CV² over that range, so no load energy is left in it.

## Leakage start methods

The labels up to 6eba720 took the leakage of a state from a DC operating point started at the walk's nets, by plain Newton, gmin stepping or `reltol=1e-2`. Four of the eight states of DFFHQNx1 (CLK low) had no plain Newton solution at tt (`python -m qualtick.cost DFFHQNx1 tt_0p70v_25c` at commit e2d8bf9), and two of them took the `reltol=1e-2` start, which gave 145.8 pW where the default gives 147.1 pW and 165.5 pW where gmin stepping gives 174.4 pW (`tests/test_decks.py` at commit 50c3397). Every state is now labelled by one method at every corner, and no leakage comes from a `reltol=1e-2` point (Cold corner, Leakage).

## Hot direct libraries

The six cells are characterised directly on the kit's 7 × 7 index at tt_0p55v_125c_dvth40_direct and tt_0p50v_125c_dvth50_direct, the two hot corners of the architecture's corner table, with every device's threshold raised by the corner's shift (`reports/dvth.md`). Their labels are in `data/direct/CORNER/`, and CI writes `build/lib/CORNER.lib` from them with `python -m qualtick liberty --corner CORNER --cells DFFHQNx1 DFFHQx4 DHLx1 ICGx2 SDFHx2 DFFASRHQNx1`. The kit ships no table at these corners, so nothing here is compared with the kit.

The labels come from `python -m qualtick characterise --cell C --corner K --keep-going` on 2026-12-20, each label file's run line naming its commit. DFFHQNx1, DFFHQx4 and DHLx1 ran at commit 856411b, and ICGx2, SDFHx2 and DFFASRHQNx1 at 0c59a4c, whose characterisation code differs from 856411b in the bounded leakage walk (below), one more ngspice error line that fails a deck and the printed feature-box flag. Every deck of every cell finished, and every leakage state of every cell was solved by plain Newton from the walk's nets.

### Cost per corner

Core-minutes are the user and system time of the `characterise` command with its ngspice processes, as `/usr/bin/time` gave them, with an empty cache. ICGx2, SDFHx2 and DFFASRHQNx1 ran four at a time, each pinned to two cores, with the runs below at nice 19 taking the time they left idle. The first runs of DFFHQNx1, DFFHQx4 and DHLx1 were partly interrupted and finished from the cache, so their cost was measured again at 0c59a4c by the same command with `--no-cache --out` into a scratch folder, one at a time on 8 cores at nice 19, during and after the other runs. Those runs gave labels equal at every row to the committed ones, so the committed files were kept. Trials per value count the search trials of each start over its values. Transients per value count every trial and two per reference point over all values. The tt figures of the same cells are in Two starts, Cost.

| Cell | Values | Trials per value, settled | Conditioned | Transients per value | Fell back to bisection | Core-minutes | Walk tolerance |
|---|---|---|---|---|---|---|---|
| tt_0p55v_125c_dvth40_direct | | | | | | | |
| DFFHQNx1 | 392 | 3.61 | 3.30 | 3.74 | 16 | 23.3 | default |
| DFFHQx4 | 392 | 3.69 | 3.26 | 3.76 | 22 | 31.2 | default |
| DHLx1 | 392 | 4.88 | 3.11 | 4.14 | 65 | 22.7 | default |
| ICGx2 | 784 | 3.99 | 3.28 | 3.77 | 75 | 72.4 | default |
| SDFHx2 | 2352 | 3.63 | 3.33 | 3.76 | 120 | 158.8 | abstol=1e-11 |
| DFFASRHQNx1 | 392 | 3.57 | 3.30 | 3.72 | 14 | 63.6 | default |
| six cells | 4704 | | | | | 371.9 | |
| tt_0p50v_125c_dvth50_direct | | | | | | | |
| DFFHQNx1 | 392 | 3.79 | 3.34 | 3.85 | 19 | 23.1 | default |
| DFFHQx4 | 392 | 3.93 | 3.41 | 3.95 | 29 | 30.6 | default |
| DHLx1 | 392 | 4.84 | 3.23 | 4.18 | 62 | 23.1 | default |
| ICGx2 | 784 | 4.17 | 3.39 | 3.92 | 88 | 89.0 | default |
| SDFHx2 | 2352 | 3.71 | 3.45 | 3.87 | 132 | 192.2 | abstol=1e-11 |
| DFFASRHQNx1 | 392 | 3.89 | 3.34 | 3.90 | 26 | 85.6 | default |
| six cells | 4704 | | | | | 443.5 | |

DFFHQNx1 at 0.50 V took 23.1 core-minutes for 392 values from two starts, where the issue's probe of the first engine took 74.6 for 196 values from one. The transients per value are 3.72 to 4.18 at the hot corners against 3.72 to 4.47 at tt, whose conditioned searches were predicted by earlier code (Two starts, Cost), so the hot corners cost more per transient and not in the count: SDFHx2 took 153.3 core-minutes at tt (loaded), 158.8 at 0.55 V and 192.2 at 0.50 V. The core-minutes of ICGx2, SDFHx2 and DFFASRHQNx1 come from a machine loaded to 8 to 16 processes on 8 cores, and those of the other three from runs that shared it with fewer, so the transients per value are the figures to compare.

SDFHx2's leakage walk used up its 10000 time points at both corners at ngspice's default tolerances and was run again at `abstol=1e-11`, which its run line names (design review, Cases measured for the threshold shift and the hot corners). Its settled starts and 18 leakage states at these two corners therefore come from the second walk. No other walk of the six cells reached the bound.

### Starts at the hot corners

`python -m qualtick.starts K DFFHQNx1 DFFHQx4 DHLx1 ICGx2 SDFHx2 DFFASRHQNx1`, as it stood at 8041c33 (conditioned less settled per table), gave the per-table figures quoted below at each corner. The totals over all entries come from a probe script, not committed, that pools the same per-entry differences (`qualtick.starts.differences` of that commit) of the six label files of a corner. The figures are those of the two-start labels of that commit.

| Corner | Entries | Conditioned larger | Settled larger | Median (ps) | Range (ps) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 2352 | 1892 | 59 | +0.75 | −0.75 to +6.0 |
| tt_0p55v_125c_dvth40_direct | 2352 | 1989 | 33 | +0.75 | −0.5 to +10.25 |
| tt_0p50v_125c_dvth50_direct | 2352 | 2030 | 49 | +1.0 | −0.75 to +13.5 |

The flops' D fall setup is where the conditioned start grows with the slower corner. Its median difference per table is +2.0, +5.25 and +8.0 ps for DFFHQNx1 at the three corners, +2.0, +5.25 and +7.75 ps for DFFHQx4, +3.0, +8.0 and +12.25 ps for DFFASRHQNx1, +2.25 to +3.0, +6.0 to +7.5 and +9.25 to +11.25 ps for SDFHx2's D, SE and SI fall setup tables that capture 0, and +2.75, +7.5 and +11.5 ps for its SE rise setup with D high and SI low, which captures 0 as well. The largest, +13.5 ps, is DFFASRHQNx1 at 320 ps on D and 160 ps on CLK at 0.50 V. D rise setup stays within 0.5 ps on every flop, the latch's setup within 1 ps either way, and ICGx2 within 4 ps, at its ENA and SE fall hold at 10 ps and 320 ps on CLK at 0.50 V. A library of the settled start alone would thus be optimistic by up to 13.5 ps at the hot corners.

Doubling the conditioning cycle's half period leaves DFFHQNx1's D fall setup at 80 ps on D and 20 ps on CLK at 23 ps at 0.55 V and moves it from 27.5 to 27.75 ps at 0.50 V, one search step where less is required (`tests/test_history.py`, a listed miss on `signoff/pending`).

### Replay and sign-off

CI measures four stored labels of the hot corners again without the cache (`tests/cases/replay_sample.toml`): DHLx1 D to Q cell_rise at 80 ps and 11.52 fF at 0.55 V (161.33 ps), DFFHQx4 D fall hold from the conditioned start at 40 ps on D and 80 ps on CLK at 0.55 V (43.75 ps), DHLx1 D rise setup from the settled start at 20 ps on D and 160 ps on CLK at 0.50 V (−44.75 ps) and ICGx2 CLK to GCLK cell_fall at 160 ps and 23.04 fF at 0.50 V (198.56 ps). Each agreed with its stored value when added.

`signoff run signoff/qualtick.toml` on 2026-12-20, on the tree of the commit that added these labels and with the three libraries written from the committed labels, ended in SIGNOFF OPEN in 850 s on 8 cores, open only on the liberty rows of the corners that have no library yet. Its arcs check passed all 193 items at 0.55 V and all 195 at 0.50 V (197 at tt), the delay, slew, setup, hold, capacitance, energy and leakage items of the six cells, and its faults check caught all six planted faults. Its reference check compared nothing at the hot corners, noting that the kit ships none of the cells there. It compared SDFHx2's leakage at 0.55 V only as the cell's mean (3194 pW over states of 2038 to 4090 pW) and at 0.50 V in one state (1550 pW written, 1551 pW in its ngspice), noting that its DC operating point loses the other states, and it simulates none of DFFASRHQNx1's eight SETN tables with RESETN low at any corner, whose second simulation in `tests/test_async.py` runs at tt only. `python -m qualtick.mapcheck` mapped the 4-bit shift register onto each of the three libraries with four DFFHQx4 and no warning.

## Three starts

Every constraint entry of DFFHQNx1 and DHLx1, and then of DFFHQx4, ICGx2 and DFFASRHQNx1, is now searched from three starts, a short, a long and the settled one, and the library writes the largest searched value (README, Measurement). A library covers every clock whose half period is at least its corner's H, and any idle time after it, and says so in its `comment`. The labels at the three direct corners come from `python -m qualtick characterise --cell C --corner K --no-cache` at ce9362f on 2026-12-21, run two at a time on four cores each (`taskset`), while other runs of this issue shared the machine for part of the time. The run lines of four of the six files say `ce9362f-dirty`, because those runs followed others in the same work tree, which had already written their label files; `git diff` of that tree held only the six label files.

### History half period per corner

The room that the entry at 320 ps on both pins needs after the cycle's last clock edge (the end of that edge's ramp, then the deck's own timeline from the constrained pin's ramp at twice the far skew to the measured edge) is larger than 550 ps times the corner's speed at every corner written, so the room sets H (`constraint.history_half`, printed as `half_period_ps` on each label file's run line):

| Corner | Speed | 550 ps × speed | Room | H |
|---|---|---|---|---|
| tt_0p70v_25c | 1.000 | 550.0 ps | 1706.0 ps | 1706 ps |
| tt_0p55v_125c_dvth40_direct | 2.277 | 1252.3 ps | 2012.5 ps | 2012.5 ps |
| tt_0p50v_125c_dvth50_direct | 3.375 | 1856.3 ps | 2276.0 ps | 2276 ps |

The review reckoned H at 1856 ps at 0.50 V, 125 °C from the capturing edge of a flop's cycle. The room here is counted from the last clock edge, so that the deck's edges all fall inside the last phase, which the latch needs: its D-to-Q reference at twice the far skew must lie inside the measured high phase.

### Labels before and after

`python -m qualtick.starts K CELL --before OLD` with the label file of 8041c33 as OLD gives, per table, the change of the written value (three starts less the earlier two):

| Corner | Cell | D rise setup | D fall setup | D rise hold | D fall hold |
|---|---|---|---|---|---|
| tt_0p70v_25c | DFFHQNx1 | +0.01 (+0.25) | +0.09 (+0.25) | −0.05 (−0.25) | −0.05 (−0.25) |
| tt_0p70v_25c | DHLx1 | +0.01 (+0.25) | +0.05 (+0.25) | −0.04 (−0.25) | −0.05 (−0.25) |
| tt_0p55v_125c_dvth40_direct | DFFHQNx1 | +0.00 (0) | +0.17 (+0.25) | +0.10 (+0.75) | +0.04 (+0.50) |
| tt_0p55v_125c_dvth40_direct | DHLx1 | +0.11 (+0.25) | +0.02 (+0.25) | +0.04 (+0.25) | +0.03 (+0.25) |
| tt_0p50v_125c_dvth50_direct | DFFHQNx1 | +0.01 (+0.25) | +0.18 (+0.25) | +0.33 (+1.25) | +0.20 (+0.75) |
| tt_0p50v_125c_dvth50_direct | DHLx1 | +0.08 (+0.25) | +0.01 (+0.25) | +0.16 (+0.50) | +0.12 (+0.50) |

Each cell gives the mean change over the 49 entries in ps and, in brackets, the change of largest magnitude. The hot holds rise, because the earlier conditioned start measured a history longer than its half period (at 0.50 V about 3.3 ns for a 1.86 ns half period), and the short start's history is H. The largest change, +1.25 ps, is DFFHQNx1's D rise hold at 320 ps on both pins at 0.50 V.

At 0.50 V, 125 °C DFFHQNx1's D rise hold at 80 ps on D and 160 ps on CLK is now −1.75 ps (short start; long and settled bounded), at the lower end of the bench's range at the corner's H (−1.75 to −1.0 ps). The library had −2.25 ps from the earlier conditioned start.

### Which start holds the written value

`python -m qualtick.starts K DFFHQNx1 DHLx1`, per table, of 49 entries each (holds / bounds of short, long, settled):

| Table | tt_0p70v_25c | tt_0p55v_125c_dvth40_direct | tt_0p50v_125c_dvth50_direct |
|---|---|---|---|
| DFFHQNx1 D rise setup | 49, 0, 0 / 0, 49, 49 | 35, 9, 5 / 10, 40, 43 | 38, 6, 5 / 8, 42, 43 |
| DFFHQNx1 D fall setup, rise hold, fall hold | 49, 0, 0 / 0, 49, 49 | 49, 0, 0 / 0, 49, 49 | 49, 0, 0 / 0, 49, 49 |
| DHLx1 D rise setup | 23, 2, 24 / 20, 47, 23 | 10, 31, 8 / 30, 14, 39 | 16, 26, 7 / 22, 18, 39 |
| DHLx1 D fall setup | 9, 16, 24 / 33, 28, 22 | 19, 22, 8 / 24, 21, 35 | 14, 15, 20 / 28, 28, 22 |
| DHLx1 D rise hold, fall hold | 49, 0, 0 / 0, 49, 49 | 49, 0, 0 / 0, 49, 49 | 49, 0, 0 / 0, 49, 49 |

The short start holds every hold value and every flop's D fall setup. The latch's setup is held by all three starts in turn, so none of them can be dropped there.

### Cost before and after

Transients count every search trial and two per reference point, per entry over the 196 entries of each cell (392 for ICGx2); the conditioning cycles (4 or 8 before, 56 or 112 now) are not counted in them. DFFHQx4, ICGx2 and DFFASRHQNx1 were labelled later, at fa5874d, with `--out` into a scratch folder, two at a time on all eight cores, and their files copied in. Core-minutes are the user and system time of the `characterise` command with its ngspice processes, as `/usr/bin/time` gave them, with an empty cache. The figures before are those of the committed two-start runs (Two starts, Cost, and Hot direct libraries, Cost per corner), which ran under other loads, so only the transients compare directly.

| Corner | Cell | Transients before | After | Per entry before | After | Trials short / long / settled | Bounds short / long / settled | Core-minutes before | After | Commit of the run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | DFFHQNx1 | 1627 | 1237 | 8.30 | 6.31 | 677 / 196 / 196 | 0 / 196 / 196 | 20.1 | 20.2 | ce9362f-dirty |
| tt_0p70v_25c | DHLx1 | 1457 | 1375 | 7.43 | 7.02 | 621 / 286 / 384 | 53 / 173 / 143 | 15.2 | 16.3 | ce9362f-dirty |
| tt_0p70v_25c | DFFHQx4 | 1672 | 1248 | 8.53 | 6.37 | 677 / 196 / 207 | 3 / 196 / 192 | 28.1 | 22.9 | fa5874d |
| tt_0p70v_25c | ICGx2 | 3112 | 2396 | 7.94 | 6.11 | 1444 / 392 / 392 | 0 / 392 / 392 | 62.3 | 59.7 | fa5874d |
| tt_0p70v_25c | DFFASRHQNx1 | 1744 | 1235 | 8.90 | 6.30 | 675 / 196 / 196 | 0 / 196 / 196 | 51.9 | 41.4 | fa5874d |
| tt_0p55v_125c_dvth40_direct | DFFHQNx1 | 1466 | 1293 | 7.48 | 6.60 | 678 / 231 / 216 | 10 / 187 / 190 | 23.3 | 23.2 | ce9362f-dirty |
| tt_0p55v_125c_dvth40_direct | DHLx1 | 1622 | 1582 | 8.28 | 8.07 | 686 / 494 / 318 | 54 / 133 / 172 | 22.7 | 23.6 | ce9362f-dirty |
| tt_0p55v_125c_dvth40_direct | DFFHQx4 | 1474 | 1304 | 7.52 | 6.65 | 684 / 241 / 211 | 9 / 184 / 193 | 31.2 | 32.5 | fa5874d |
| tt_0p55v_125c_dvth40_direct | ICGx2 | 2959 | 2520 | 7.55 | 6.43 | 1538 / 422 / 392 | 4 / 387 / 392 | 72.4 | 68.4 | fa5874d |
| tt_0p55v_125c_dvth40_direct | DFFASRHQNx1 | 1458 | 1313 | 7.44 | 6.70 | 692 / 234 / 219 | 10 / 187 / 189 | 63.6 | 72.9 | fa5874d |
| tt_0p50v_125c_dvth50_direct | DFFHQNx1 | 1509 | 1311 | 7.70 | 6.69 | 704 / 219 / 220 | 8 / 189 / 190 | 23.1 | 30.8 | ce9362f |
| tt_0p50v_125c_dvth50_direct | DHLx1 | 1637 | 1694 | 8.35 | 8.64 | 766 / 451 / 393 | 50 / 144 / 159 | 23.1 | 33.7 | ce9362f |
| tt_0p50v_125c_dvth50_direct | DFFHQx4 | 1550 | 1365 | 7.91 | 6.96 | 721 / 230 / 246 | 11 / 188 / 187 | 30.6 | 43.6 | fa5874d |
| tt_0p50v_125c_dvth50_direct | ICGx2 | 3074 | 2601 | 7.84 | 6.64 | 1554 / 487 / 392 | 14 / 374 / 392 | 89.0 | 102.6 | fa5874d |
| tt_0p50v_125c_dvth50_direct | DFFASRHQNx1 | 1529 | 1311 | 7.80 | 6.69 | 711 / 209 / 223 | 6 / 193 / 189 | 85.6 | 89.7 | fa5874d |

A third start costs DFFHQNx1 fewer transients than the second did alone, because two of its three starts pass their one trial at almost every entry. DHLx1 gains less: its setup is held by different starts along a row, so the first start of an entry often fails to hold the next row's value and other starts are searched upward. The core-minutes did not fall with the transients. At 0.50 V the search decks' own ngspice time rose from 1224 to 1558 s for DFFHQNx1 and from 745 to 1609 s for DHLx1 (`search_seconds` of the run lines), with fewer or about as many transients; those two runs shared the machine with other runs of this issue, and a deck with a state per point set by parameters ran as fast as the same deck with fixed `.ic` lines (11.1 and 11.8 s for a DHLx1 deck of 7 trials). To separate the two, DHLx1 at 0.50 V was characterised again by both codes at once, 8041c33 on four cores and c73624b on the other four, each with `--no-cache --out` into a scratch file, while two other label runs shared the machine: the two starts took 33.2 core-minutes (1637 transients) and the three starts 34.1 (1694 transients, 56 cycles), 3 % more, and the three-start run gave labels equal at every row to the committed file. The rise in the table above is therefore load, and the three starts cost DHLx1 about what two did.

### History sweep

`python -m qualtick.history sweep --cell C --corner K --no-cache` searched the entry at 80 ps on the constrained pin and 160 ps on the related pin of every constraint table of DFFHQNx1, DHLx1 and ICGx2 to a 0.05 ps bracket after a clock of half period H, 2H, 4H, 8H, 16H, 32H and 64H (both phases of the cycle that long, the last clock edge one half period before the measured edge) and from the settled start, at 6eae1cd on 2026-12-21. The crossings are in `data/history/CORNER/CELL.csv`. The sweeps took 6.4, 6.9 and 18.2 core-minutes at tt and 10.1, 8.5 and 32.4 at 0.50 V, 125 °C (DFFHQNx1, DHLx1, ICGx2, `/usr/bin/time`, run at nice 10 beside the label runs). A first run stopped on cycles that ngspice cut short (timestep too small in DHLx1's 2H cycle at tt and in DFFHQNx1's 32H cycle); a stopped cycle now runs again at finer steps, counted for the runner, and the sweeps were run again.

`python -m qualtick.history check` (CI) prints the crossings beside the written values, in ps:

| cell | corner | entry | 1H | 2H | 4H | 8H | 16H | 32H | 64H | settled | written | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | tt_0p70v_25c | D setup_rising rise_constraint 80/160 | 5.8 | 5.8 | 5.75 | 5.75 | 5.7 | 5.7 | 5.7 | 5.75 | 6 | covered (largest at 1H) |
| DFFHQNx1 | tt_0p70v_25c | D setup_rising fall_constraint 80/160 | -17.25 | -17.15 | -17.1 | -17 | -16.95 | -16.9 | -16.9 | -19.7 | -17 | covered (largest at 32H) |
| DFFHQNx1 | tt_0p70v_25c | D hold_rising rise_constraint 80/160 | -0.95 | -1.2 | -1.4 | -1.65 | -1.85 | -2 | -2.15 | -2.3 | -0.75 | covered (largest at 1H) |
| DFFHQNx1 | tt_0p70v_25c | D hold_rising fall_constraint 80/160 | 33.8 | 33.7 | 33.6 | 33.45 | 33.3 | 33.1 | 33 | 32.85 | 34 | covered (largest at 1H) |
| DHLx1 | tt_0p70v_25c | D setup_falling rise_constraint 80/160 | -20.4 | -20.4 | -20.35 | -20.3 | -20.3 | -20.25 | -20.25 | -20.35 | -20.25 | covered (largest at 32H) |
| DHLx1 | tt_0p70v_25c | D setup_falling fall_constraint 80/160 | 18.1 | 18.2 | 18.3 | 18.35 | 18.35 | 18.4 | 18.4 | 18.4 | 18.5 | covered (largest at 32H) |
| DHLx1 | tt_0p70v_25c | D hold_falling rise_constraint 80/160 | 24.65 | 24.65 | 24.6 | 24.55 | 24.5 | 24.45 | 24.45 | 24.4 | 24.75 | covered (largest at 1H) |
| DHLx1 | tt_0p70v_25c | D hold_falling fall_constraint 80/160 | -7.65 | -7.75 | -7.85 | -7.95 | -8.05 | -8.1 | -8.1 | -8.1 | -7.5 | covered (largest at 1H) |
| ICGx2 | tt_0p70v_25c | ENA setup_rising rise_constraint when !SE 80/160 | 84.1 | 84.1 | 84.15 | 84.2 | 84.25 | 84.25 | 84.25 | 83.5 | 84.25 | covered (largest at 16H) |
| ICGx2 | tt_0p70v_25c | ENA setup_rising fall_constraint when !SE 80/160 | 47.5 | 47.5 | 47.5 | 47.5 | 47.5 | 47.45 | 47.5 | 47.4 | 47.5 | covered (largest at 1H) |
| ICGx2 | tt_0p70v_25c | ENA hold_rising rise_constraint when !SE 80/160 | -75.35 | -75.5 | -75.6 | -75.75 | -75.85 | -75.95 | -76.05 | -76.15 | -75.25 | covered (largest at 1H) |
| ICGx2 | tt_0p70v_25c | ENA hold_rising fall_constraint when !SE 80/160 | -38.75 | -38.95 | -39.1 | -39.3 | -39.6 | -39.65 | -39.85 | -39.95 | -38.75 | covered (largest at 1H) |
| ICGx2 | tt_0p70v_25c | SE setup_rising rise_constraint when !ENA 80/160 | 85.7 | 85.75 | 85.8 | 85.85 | 85.9 | 85.9 | 85.9 | 85.2 | 85.75 | covered (largest at 16H) |
| ICGx2 | tt_0p70v_25c | SE setup_rising fall_constraint when !ENA 80/160 | 44.65 | 44.65 | 44.65 | 44.65 | 44.6 | 44.6 | 44.65 | 44.55 | 44.75 | covered (largest at 1H) |
| ICGx2 | tt_0p70v_25c | SE hold_rising rise_constraint when !ENA 80/160 | -77 | -77.15 | -77.25 | -77.4 | -77.5 | -77.6 | -77.7 | -77.8 | -77 | covered (largest at 1H) |
| ICGx2 | tt_0p70v_25c | SE hold_rising fall_constraint when !ENA 80/160 | -35.8 | -36.05 | -36.3 | -36.45 | -36.7 | -36.85 | -37 | -37.05 | -35.75 | covered (largest at 1H) |
| DFFHQNx1 | tt_0p50v_125c_dvth50_direct | D setup_rising rise_constraint 80/160 | 24.25 | 24.2 | 24.15 | 24.2 | 24.3 | 24.35 | 24.35 | 24.35 | 24.5 | covered (largest at 32H) |
| DFFHQNx1 | tt_0p50v_125c_dvth50_direct | D setup_rising fall_constraint 80/160 | -37.95 | -37.65 | -37.6 | -37.9 | -38.85 | -40.6 | -43.5 | -45.4 | -37.75 | covered (largest at 4H) |
| DFFHQNx1 | tt_0p50v_125c_dvth50_direct | D hold_rising rise_constraint 80/160 | -1.85 | -2.75 | -3.45 | -4.05 | -4.4 | -4.45 | -4.45 | -4.5 | -1.75 | covered (largest at 1H) |
| DFFHQNx1 | tt_0p50v_125c_dvth50_direct | D hold_rising fall_constraint 80/160 | 80.45 | 79.95 | 79.65 | 79.4 | 79.25 | 79.2 | 79.2 | 79.2 | 80.5 | covered (largest at 1H) |
| DHLx1 | tt_0p50v_125c_dvth50_direct | D setup_falling rise_constraint 80/160 | -25.15 | -25.05 | -24.95 | -24.9 | -24.9 | -24.95 | -25 | -25 | -25 | covered (largest at 8H) |
| DHLx1 | tt_0p50v_125c_dvth50_direct | D setup_falling fall_constraint 80/160 | 58.25 | 58.35 | 58.4 | 58.4 | 58.4 | 58.4 | 58.4 | 58.4 | 58.5 | covered (largest at 4H) |
| DHLx1 | tt_0p50v_125c_dvth50_direct | D hold_falling rise_constraint 80/160 | 39.05 | 38.7 | 38.45 | 38.25 | 38.15 | 38.1 | 38.1 | 38.1 | 39.25 | covered (largest at 1H) |
| DHLx1 | tt_0p50v_125c_dvth50_direct | D hold_falling fall_constraint 80/160 | -25 | -25.3 | -25.45 | -25.45 | -25.45 | -25.45 | -25.45 | -25.45 | -25 | covered (largest at 1H) |
| ICGx2 | tt_0p50v_125c_dvth50_direct | ENA setup_rising rise_constraint when !SE 80/160 | 170.8 | 170.95 | 171 | 170.8 | 170.35 | 169.65 | 169.45 | 169.5 | 171 | covered (largest at 4H) |
| ICGx2 | tt_0p50v_125c_dvth50_direct | ENA setup_rising fall_constraint when !SE 80/160 | 106.5 | 106.45 | 106.45 | 106.45 | 106.5 | 106.5 | 106.3 | 106.25 | 106.5 | covered (largest at 1H) |
| ICGx2 | tt_0p50v_125c_dvth50_direct | ENA hold_rising rise_constraint when !SE 80/160 | -148 | -148.45 | -148.8 | -149.05 | -149.15 | -149.2 | -149.2 | -149.2 | -148 | covered (largest at 1H) |
| ICGx2 | tt_0p50v_125c_dvth50_direct | ENA hold_rising fall_constraint when !SE 80/160 | -66.4 | -67.6 | -68.6 | -69.35 | -69.8 | -69.95 | -69.95 | -69.95 | -66.25 | covered (largest at 1H) |
| ICGx2 | tt_0p50v_125c_dvth50_direct | SE setup_rising rise_constraint when !ENA 80/160 | 172.45 | 172.6 | 172.65 | 172.5 | 172.05 | 171.3 | 171.1 | 171.2 | 172.5 | covered (largest at 4H) |
| ICGx2 | tt_0p50v_125c_dvth50_direct | SE setup_rising fall_constraint when !ENA 80/160 | 106.2 | 106.15 | 106.15 | 106.15 | 106.2 | 106.2 | 106.05 | 105.95 | 106.25 | covered (largest at 1H) |
| ICGx2 | tt_0p50v_125c_dvth50_direct | SE hold_rising rise_constraint when !ENA 80/160 | -149.65 | -150.1 | -150.45 | -150.7 | -150.8 | -150.85 | -150.85 | -150.85 | -149.5 | covered (largest at 1H) |
| ICGx2 | tt_0p50v_125c_dvth50_direct | SE hold_rising fall_constraint when !ENA 80/160 | -65.9 | -67.15 | -68.15 | -68.95 | -69.35 | -69.55 | -69.5 | -69.5 | -65.75 | covered (largest at 1H) |

Every written value lies at or above the largest crossing of its entry less 0.25 ps. The holds and ICGx2's no-pulse results are largest at H and fall with every doubling, to the settled value by 32H. DFFHQNx1's D fall setup at 0.50 V peaks at 2H to 4H (−37.65 and −37.6 ps) and falls to −45.4 ps settled, as the bench found; the written −37.75 ps, held by the short start, lies 0.15 ps below the peak. At tt its peak lies at 32H to 64H (−16.9 ps), 0.1 ps above the written value. ICGx2's setups with a GCLK pulse peak at 4H at 0.50 V and at 16H to 64H at tt. No entry needed a fourth start. ICGx2 at 0.50 V was swept while its labels still came from the earlier two starts, and its ENA and SE fall holds lay 0.6 ps below their largest crossings (−67 against −66.4 ps and −66.5 against −65.9 ps); labelled again with the three starts they are −66.25 and −65.75 ps, both covered.

### The other four cells

`python -m qualtick.history entries --cell C --corner tt_0p50v_125c_dvth50_direct --no-cache` at e03eba2 searched the entry at 80 and 160 ps of every constraint table of DFFHQx4, ICGx2, SDFHx2 and DFFASRHQNx1 with the three starts, as the labelling does, and compared it with the written value of the earlier two starts:

| Cell | Tables | Largest change (three starts less written) | Where | Core-minutes |
|---|---|---|---|---|
| DFFHQx4 | 4 | +0.50 ps | D rise hold (−2 to −1.5 ps) | 2.8 |
| ICGx2 | 8 | +0.75 ps | ENA and SE fall hold (−67 to −66.25 and −66.5 to −65.75 ps) | 6.8 |
| SDFHx2 | 24 | +1.00 ps | D fall hold when !SE·!SI and !SE·SI (53.25 to 54.25 and 52.75 to 53.75 ps) | 22.2 |
| DFFASRHQNx1 | 4 | +0.50 ps | D rise hold (−10.5 to −10 ps) | 3.2 |

No written value lay below the new one by more than 5 % or 2 ps, so every cell stays in the libraries. DFFHQx4, ICGx2 and DFFASRHQNx1 were then labelled again with the three starts at the three corners (cost in Cost before and after). Their written values moved by these amounts (mean over each table's 49 entries, from the smallest to the largest table mean, and the change of largest magnitude, in ps; `python -m qualtick.starts K C --before OLD`):

| Corner | Cell | Table means | Largest | Where |
|---|---|---|---|---|
| tt_0p70v_25c | DFFHQx4 | −0.09 to +0.17 | +0.50 | D fall setup at 320/80 |
| tt_0p70v_25c | ICGx2 | −0.10 to +0.10 | −0.25 | ENA fall hold at 5/10 |
| tt_0p70v_25c | DFFASRHQNx1 | −0.06 to +0.17 | +0.25 | D fall setup at 5/10 |
| tt_0p55v_125c_dvth40_direct | DFFHQx4 | +0.00 to +0.18 | +0.50 | D rise hold at 160/320 |
| tt_0p55v_125c_dvth40_direct | ICGx2 | +0.01 to +0.10 | +0.75 | ENA fall hold at 320/320 |
| tt_0p55v_125c_dvth40_direct | DFFASRHQNx1 | +0.02 to +0.31 | +0.75 | D fall hold at 320/320 |
| tt_0p50v_125c_dvth50_direct | DFFHQx4 | +0.01 to +0.35 | +1.50 | D rise hold at 320/320 |
| tt_0p50v_125c_dvth50_direct | ICGx2 | +0.00 to +0.44 | +1.50 | ENA fall hold at 320/320 |
| tt_0p50v_125c_dvth50_direct | DFFASRHQNx1 | +0.01 to +0.33 | +1.25 | D fall hold at 320/320 | SDFHx2 was not labelled again then (it was later, with the late start; README, Measurement).

### Replay and sign-off with the three starts

In the CI run of 78970e6 (2026-12-21, 8 cores, a clean clone), the replay of the fixed sample made 43 measurements at its 24 points, the start that holds the written value and every bounded start at each constraint entry, and all agreed. `signoff run signoff/qualtick.toml` ended in SIGNOFF OPEN in 845 s, open only on the liberty rows of the corners that have no library yet: its arcs check passed all 585 items of the three libraries, its faults check caught all 8 planted faults (700 s), and its reference check gave a median constraint error of 13.78 % against the kit's TT tables, where the two-start labels had given 13.81 %. An earlier `signoff run` on 6eae1cd, with only DFFHQNx1 and DHLx1 labelled again, also passed its arcs check (585 of 585).

## Cold corner

This section gives the cold labels up to db4beda, which took a DC point at `reltol=1e-2` as a settled state. The next section, Cold corner without reltol=1e-2 points, gives the labels that replace them.

DFFHQNx1, DFFHQx4, DHLx1 and ICGx2 are characterised at tt_0p50v_m40c_dvth50_direct with the three starts, by `python -m qualtick characterise --cell C --corner tt_0p50v_m40c_dvth50_direct --without-leakage --keep-going` (at b07f4b6 for DFFHQNx1 and DHLx1, at 9f7f003 for DFFHQx4 and ICGx2), and their leakage is added by `python -m qualtick.leakage label --cell C --corner tt_0p50v_m40c_dvth50_direct` at 3cf3349 (the worktree's label files already changed, so the leakage run lines say 3cf3349-dirty). DFFHQNx1, DHLx1 and ICGx2 were run first with `--no-cache` and without `--keep-going`, and stopped at their first deck error, and the second run took every deck that had finished from the cache. DFFHQx4, which the mapping check needs because the others give no Q output, ran once with `--no-cache --keep-going`.

### Settled states

| Cell | State (inputs, stored) | Method |
|---|---|---|
| DFFHQNx1 (CLK, D) | 000, 001 | DC, `reltol=1e-2` |
| DFFHQNx1 | 010 | long idle, 10 ms |
| DFFHQx4 (CLK, D) | 000, 001, 011 | DC, `reltol=1e-2` |
| DFFHQx4 | 010 | long idle, 10 ms |
| DHLx1 (CLK, D) | 000 | DC, gmin stepping |
| DHLx1 | 010, 100 | DC, Newton |
| DHLx1 | 001, 111 | DC, `reltol=1e-2` |
| ICGx2 (CLK, ENA, SE) | 0101 | DC, `reltol=1e-2` |
| ICGx2 | 0000 | long idle, 10 ms |
| ICGx2 | 0011 | none: the long idle stopped at 1.85 ms after 20000 time points |

The shunt continuation held no state that the DC attempts had lost. Every settle check of a start from the long idle, with its first entry from the 1 ms and the 10 ms states:

| Cell | Deck (first entry) | 1 ms | 10 ms | Verdict |
|---|---|---|---|---|
| DFFHQNx1 | D hold_rising fall_constraint, settled start, reference at 320 ps | 183.459 ps | 182.105 ps | not settled |
| DFFHQNx1 | D hold_rising rise_constraint, short start, search at 5/5 ps | −13.2 ps | −13.2 ps | settled |
| DFFHQNx1 | D hold_rising rise_constraint, long start, search at 5/5 ps | −13.6 ps | −13.6 ps | settled |
| DFFHQNx1 | D hold_rising rise_constraint, short and long start, reference at 320 ps | 192.453, 192.439 ps | 192.453, 192.439 ps | settled |
| DFFHQNx1 | D setup_rising fall_constraint, short start, reference at 320 ps | 192.456 ps | 192.456 ps | settled |
| DFFHQNx1 | D setup_rising fall_constraint, short start, search at 5/5 ps | 3.1 ps | 4.06 ps | not settled |
| DFFHQx4 | D hold_rising fall_constraint, settled start, reference at 320 ps | 301.367 ps | 298.487 ps | not settled |
| DFFHQx4 | D setup_rising fall_constraint, short and long start, search at 5/5 ps | 2.12, 2.12 ps | 2.14, 2.14 ps | settled |
| DFFHQx4 | six other checks on 010 (D hold rise searches and references of the cycle starts) | −13.82 to 269.888 ps | the same | settled |
| ICGx2 | 21 checks on the state 0000: the references and first searches of every ENA and SE table from the settled, short and long starts | 45.30 to 149.42 ps | the same within 0.08 ps | settled |

Both DFFHQNx1 tables that are not settled rest on the state CLK low, D high, 0 stored, and are left out of the cold library with their rows named (`plan:cold/DFFHQNx1/setup_fall`, `plan:cold/DFFHQNx1/hold_fall`), as is DFFHQx4's D fall hold (`plan:cold/DFFHQx4/hold_fall`). The state does not come out the same from two long idles: the D fall setup entry above gave 3.42, 5.42 and 4.12 ps from the 1, 10 and 100 ms states of a 100 ms idle whose step may grow to 2 ms, where the 10 ms idle gave 3.1 and 4.06 ps (a scratch run on b07f4b6's code). The 10 ms state is therefore not reproducible to 0.25 ps there, and the rule refuses it rightly. DHLx1's two D hold_falling tables fail in the short start's conditioning cycle, whose pin point for the row at 320 ps lies 266 ps after the latch opens and finds Q at 0.611 V where 0 V is due (`plan:cold/DHLx1/hold_falling`): H leaves room for the deck's own edges, but at this corner not for the latch to follow D.

### Leakage

`python -m qualtick.leakage decide` (b07f4b6) found a DC point at default tolerances, from the walk's nets at tt_0p50v_m40c_dvth50_direct, for one of the 70 states of the six cells, DHLx1's 000 (Newton 18.19 pA, gmin stepping 14.55 pA), so every other state is labelled by the continuation. The comparison at tt_0p70v_25c, `python -m qualtick.leakage compare --write` (committed with 3cf3349), for the three cells:

| Cell | State | Continuation (pA) | Newton DC (pA) | Difference |
|---|---|---|---|---|
| DFFHQNx1 | 100 | 209.59 | 210.09 (walk's nets) | −0.24 % |
| DFFHQNx1 | 110 | 228.8 | 229.19 | −0.17 % |
| DFFHQNx1 | 111 | 205.76 | 206.46 | −0.34 % |
| DFFHQNx1 | 101 | 243.52 | 244.65 | −0.46 % |
| DFFHQNx1 | 000 | 226.18 | 244.65 (gmin) | −7.55 % |
| DFFHQNx1 | 001 | 264.15 | 272.85 | −3.19 % |
| DFFHQNx1 | 010 | 267.51 | 284.67 | −6.03 % |
| DFFHQNx1 | 011 | 250.15 | 265.57 | −5.81 % |
| DHLx1 | 111 | 196.98 | 197.36 | −0.19 % |
| DHLx1 | 100 | 191.76 | 194.63 | −1.48 % |
| DHLx1 | 001 | 214.78 | 220.1 (gmin) | −2.41 % |
| DHLx1 | 011 | 176.9 | 181.9 | −2.75 % |
| DHLx1 | 000, 010 | 194.51, 213.4 | no DC point | |
| ICGx2 | 1000, 1100, 1110, 1010 | 371.29, 383.46, 357.95, 381.52 | 371.98, 382.9, 357.43, 381.08 | −0.19, +0.15, +0.15, +0.12 % |
| ICGx2 | 1011, 1111, 1101, 1001 | 400.87, 377.98, 402.7, 448.02 | 401.09, 377.44, 403.82 (walk's nets), 451.11 | −0.05, +0.14, −0.28, −0.69 % |
| ICGx2 | 0000, 0011, 0101, 0111 | 340.55, 346.12, 348.42, 322.79 | 371.98, 381.08, 389.26, 362.89 | −8.45, −9.17, −10.49, −11.05 % |

Over the six cells the continuation agreed within 1 % at 28 of 69 states. At most states with CLK low it came out 1.5 to 11 % below Newton, and those states are left out of every label file and library (`plan:leakage/DFFHQNx1` and the rows after it). Both figures are in doubt there. The supply currents of DFFHQNx1's DC points at tt come out as whole or quarter multiples of 2^−40 A (0.91 pA), which is why different states show the same figure (000 and 101 both 244.65 pA), and in a scratch run with the kit netlist's three 10 µΩ resistors raised to 1 Ω the same point came out at an eighth of that step. The continuation of DFFHQNx1 000 at tt, with VSS tied to ground, came out 217 to 249 pA in scratch runs as its largest step went from 1.25 to 20 µs, each run's two windows within 0.5 %. The earlier DC labels of the states that pass moved by −2.25 to +1.37 % at tt and by at most 0.48 % at the hot corners, where the currents are 9 to 13 times those at tt.

At the cold corner, of the states that passed at tt: DFFHQNx1 110 leaks 10.722 pW and 111 5.0038 pW, while the continuations of 100 and 101 stopped after 20000 time points (`plan:cold/leakage/DFFHQNx1`). DFFHQx4 110 and 111 leak 14.581 and 19.169 pW, and the continuation of 101 stopped after 20000 time points (`plan:cold/leakage/DFFHQx4`). DHLx1 000 leaks 9.095 pW (DC) and 111 7.0127 pW. ICGx2 1000, 1001, 1010, 1011, 1100 and 1110 leak 6.8046, 13.689, 5.0335, 11.659, 5.4351 and 5.106 pW, and the long idles of 1111 and 1101 stopped after 20000 time points (`plan:cold/leakage/ICGx2`). ICGx2's leakage run is the one at f0d2c37, because the first, at 3cf3349, had no count of time points for the long idle and was killed after 18 minutes on one state.

### Cost

| Cell | Core-minutes | Constraint entries written | Transients | Per entry |
|---|---|---|---|---|
| DFFHQNx1 | 41.3 (33.4 in the first run, 8.0 in the second) | 98 of 196 | 741 | 7.56 |
| DFFHQx4 | 51.1 | 147 of 196 | 1151 | 7.83 |
| DHLx1 | 24.7 (21.9 and 2.8) | 98 of 196 | 1016 | 10.4 |
| ICGx2 | not measured in full (13.4 in the last run) | 245 of 392 | 1734 | 7.08 |

Core-minutes are the user and system time of both runs from `/usr/bin/time -v`. ICGx2's first two runs were killed, the first when the long idle of 0011 had run for 40 minutes without a count of time points, so its core-minutes are those of the last run alone, with the other decks from the cache. The transients are those of the search and reference decks that the second run's label file counts, cached or not. The long idles, settle checks and conditioning cycles are in the core-minutes only.

### Starts

`python -m qualtick.starts tt_0p50v_m40c_dvth50_direct DFFHQNx1 DFFHQx4 DHLx1 ICGx2`:

| Cell | Table | Entries | Holds the written value | Bounds (<=) |
|---|---|---|---|---|
| DFFHQNx1 | D setup_rising rise_constraint | 49 | short 28, long 0, settled 21 | short 18, long 49, settled 28 |
| DFFHQNx1 | D hold_rising rise_constraint | 49 | short 49, long 0, settled 0 | short 0, long 49, settled 49 |
| DFFHQx4 | D setup_rising rise_constraint | 49 | short 3, long 0, settled 46 | short 39, long 49, settled 3 |
| DFFHQx4 | D setup_rising fall_constraint | 49 | short 47, long 2, settled 0 | short 1, long 47, settled 49 |
| DFFHQx4 | D hold_rising rise_constraint | 49 | short 49, long 0, settled 0 | short 0, long 49, settled 49 |
| DHLx1 | D setup_falling rise_constraint | 49 | short 11, long 5, settled 33 | short 29, long 40, settled 14 |
| DHLx1 | D setup_falling fall_constraint | 49 | short 0, long 0, settled 49 | short 42, long 46, settled 0 |
| ICGx2 | ENA setup_rising rise_constraint when !SE | 49 | short 16, long 0, settled 33 | short 28, long 49, settled 16 |
| ICGx2 | ENA setup_rising fall_constraint when !SE | 49 | short 43, long 6, settled 0 | short 5, long 43, settled 49 |
| ICGx2 | ENA hold_rising rise_constraint when !SE | 49 | short 49, long 0, settled 0 | short 0, long 49, settled 49 |
| ICGx2 | ENA hold_rising fall_constraint when !SE | 49 | short 49, long 0, settled 0 | short 0, long 49, settled 49 |
| ICGx2 | SE setup_rising rise_constraint when !ENA | 49 | short 14, long 0, settled 35 | short 30, long 49, settled 14 |

ICGx2's SE hold_rising tables and SE setup_rising fall_constraint rest on the state 0011, whose long idle stopped, and are left out of the cold library (`plan:cold/ICGx2/SE`). No earlier three-start labels of the cold corner exist to compare with.

### History

The idle-time test at the cold corner (`tests/test_cold.py`) found D fall setup of DFFHQNx1 at 80 ps on D and 20 ps on CLK 27.5 ps from the settled start (a DC point with `reltol=1e-2`) with the measured edge at 1322.9 and at 2645.8 ps. The history sweep of the same entry found 35.85, 36.1 and 36.45 ps after clocks of 16H, 32H and 64H, while the cycles of 1H to 8H did not settle by 10 ms (34.18 and 35.24, 34.54 and 35.32, 34.9 and 35.42, 35.24 and 35.6 ps from the 1 ms and 10 ms states before the cycle). A clocked flop at this corner thus needs about 8 ps more D fall setup than one that has idled. The sweep stays a listed miss (`plan:history/tt_0p50v_m40c_dvth50_direct`), because the table has no written value.

### Clock gate against plain transients

`tests/test_cold.py` checks two ICGx2 entries at the cold corner with one transient each from the start that holds the written value, every net pinned, at the written skew and 1 ps short of it. ENA fall setup at 320 ps on ENA and 320 ps on CLK (the largest of that column) is 268 ps from the long start: GCLK peaks at 0.0063 V at 268 ps, under the 0.05 V bound, and at 0.5637 V at 267 ps. ENA fall hold at 5 ps on ENA and 320 ps on CLK, the largest positive hold, is 36.75 ps from the short start: the CLK-to-GCLK delay is 229.75 ps at 36.75 ps, within the limit of 229.78 ps (10 % over the 208.89 ps reference), and 232.03 ps 1 ps short. Both pass at the written value and fail 1 ps short (`python -m pytest -s tests/test_cold.py` on 2026-12-21).

## Cold corner without reltol=1e-2 points

The cold replay's first run (`python -m qualtick replay` on a sample of the cold points, at 88c84b6 before the cold labels were measured again) missed two of DFFHQNx1's D rise setup entries whose starts rested on the DC point at `reltol=1e-2` of CLK low, D low, 0 stored: at 5 ps on D and 80 ps on CLK the settled start gave 17.25 ps from both 10 ms idles, whose slow nets started at opposite rails, where 14.0 ps was written, and at 5 and 5 ps the short start gave 50.75 and 50.25 ps where 49.75 ps was written. The delay from the same state agreed to five digits (192.45 ps), so the loose point misplaced a slow net that the clock-to-output path does not see. A `reltol=1e-2` point is therefore no longer taken as a settled state (`common.DC_METHODS`), and the four cold cells were characterised again at 88c84b6 (`python -m qualtick characterise --cell C --corner tt_0p50v_m40c_dvth50_direct --pushout 0.1 --without-leakage --keep-going`, with the deck cache of the earlier runs, four cells at once on 8 cores with 4 ngspice runs each), and their leakage added by `python -m qualtick.leakage label` at 88c84b6 (run lines 88c84b6-dirty, since the worktree's label files had changed).

| Cell | Settled states now | Core-minutes | Wall | Transients | Constraint entries written | Left out |
|---|---|---|---|---|---|---|
| DFFHQNx1 | 000, 001, 010: long idle, 10 ms | 34.9 | 18 min 16 s | 724 | 98 of 196 | D fall setup and D fall hold, as before |
| DFFHQx4 | 000, 001, 010, 011: long idle, 10 ms | 48.0 | 23 min 32 s | 126 | 0 of 196 | every constraint table and the capacitance: the cell |
| DHLx1 | 000 gmin, 010 and 100 Newton; 001 and 111 long idle, 10 ms | 19.3 | 13 min 9 s | 1016 | 98 of 196 | both D hold_falling tables, as before |
| ICGx2 | 0000 long idle; 0101 none (idle stopped at 2.0 ms after 20000 time points), 0011 none (stopped at 1.85 ms) | 20.7 | 17 min 55 s | 755 | 98 of 392 | CLK to GCLK and 49 decks: the cell |

Core-minutes are user and system time from `/usr/bin/time -v`, with decks whose text had not changed taken from the cache, so they are no cost of a fresh run. Against the labels of db4beda, DFFHQNx1's D rise setup short start moved by +0.75 to +5.0 ps at 31 of its entries and DHLx1's D fall setup settled start by −0.25 ps at 29; no delay or transition moved by more than 0.01 ps, and the capacitances by at most 0.011 fF. DFFHQx4's starts that do not settle by 10 ms, with their first entry from the 1 ms and the 10 ms states: D rise setup short start 45.42 and 45.06 ps, D fall setup settled −0.5 and 3.68 ps, D rise hold settled −15.88 and −15.52 ps, D fall hold reference 301.367 and 298.487 ps, capacitance 0.471842 and 0.469724 fF (0.45 %, against 0.1 %). A flop with no setup, hold or pin capacitance, and a clock gate with no CLK to GCLK arc, are not written, so the cold library holds DFFHQNx1 and DHLx1 (`plan:cold/DFFHQx4`, `plan:cold/ICGx2`). With no Q-output flop and no inverter in it, the 4-bit shift register cannot be mapped onto it, and CI reads it with OpenSTA instead (`plan:cold/mapping`). The leakage figures did not change: DFFHQNx1 110 and 111 10.722 and 5.0038 pW, DHLx1 000 and 111 9.095 and 7.0127 pW, DFFHQx4 110 and 111 14.581 and 19.169 pW, and ICGx2's six states as before.

The idle-time test at the cold corner has lost its start: the settled start of DFFHQNx1's D fall setup at 80 ps on D and 20 ps on CLK, a `reltol=1e-2` point before, gives 32.4 ps from the 1 ms state and 35.1 ps from the 10 ms state of its long idle, and does not settle (a listed miss of `tests/test_cold.py`, `plan:history/tt_0p50v_m40c_dvth50_direct`). The two ICGx2 checks against plain transients have no written entry to take (`plan:cold/ICGx2`).

### Key trial

`python -m qualtick.keytrial` writes `reports/keytrial.md`, with each key's figures; no key passed (see there).

### Cold replay

CI's replay step measures the cold points by the cold route (README, Cold replay). Its run at 88c84b6 with the new labels (a sample of the cold points alone, `/usr/bin/time -v`: 6 min 16 s wall, 18.1 core-minutes, on a machine shared with other runs):

| Point | Stored | From the walk's idle | From the other rail's idle | Verdict |
|---|---|---|---|---|
| DFFHQNx1 CLK to QN cell_rise 5/0.72 | 192.45 ps | 192.45 | 192.45 | agrees |
| DFFHQNx1 rise_transition 5/0.72 | 57.418 ps | 57.418 | 57.418 | agrees |
| DFFHQNx1 D setup_rising rise_constraint 5/5, short (holds) | 50.75 ps | 50.75 | 50.25 | agrees |
| the same, long and settled (bounds) | <= 50.75 ps | 50.75, 50.5 | 50.25, 50.5 | within the bound |
| DFFHQNx1 D hold_rising rise_constraint 5/5, short (holds) | −13 ps | −13 | −13 | agrees |
| the same, long and settled (bounds) | <= −13 ps | −13.5, −15.75 | −13.5, −15.25 | within the bound |
| DFFHQNx1 leakage 110 (continuation) | 10.722 pW | 10.722 | 10.729 | agrees (5 %) |
| DHLx1 CLK to Q cell_rise 5/0.72 | 136.44 ps | 136.44 | 136.44 | agrees |
| DHLx1 rise_transition 5/0.72 | 37.294 ps | 37.294 | 37.294 | agrees |
| DHLx1 D setup_falling rise_constraint 5/5, settled (holds) | 2.75 ps | 2.5 | 2.5 | agrees |
| the same, long (bound) | <= 2 ps | 2 | 2 | within the bound |

The slow nets, those that moved by more than 5 mV between the first idle's 1 ms and 10 ms states: DFFHQNx1 010 and 001 five each, 110 three, 000 none; DHLx1 100 and 000 five each, 001 none. Off the grid at 30 ps and 4.32 fF, from the first idle's state, against the bilinear lookup of the stored tables (bound 5 % or 2 ps):

| Arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| DFFHQNx1 CLK to QN | 276.18 against 275.43 ps | 273.42 against 272.22 | 155.61 against 155.63 | 136.97 against 136.73 |
| DHLx1 CLK to Q | 208.69 against 208.56 | 188.07 against 187.71 | 134.77 against 134.83 | 100.64 against 100.69 |
| DHLx1 D to Q | 150.25 against 149.27 | 155.21 against 154.86 | 134.74 against 134.8 | 100.7 against 100.77 |

All 13 measurements at the 8 points and all 12 off-grid values pass. The second simulation of cold leakage is the leakage point: 10.729 pW from the idle with three slow nets at the other rail against 10.722 pW labelled (0.07 %).

## CI time

`.ci/run` on clean clones with an empty HOME (2026-12-21, `/usr/bin/time -v`): at 5e63ee5 under `taskset -c 0,1` (2 of the machine's 8 cores: 2216 s wall, 66.0 core-minutes), and at 3a2d15b on all 8 cores (1061 s wall, 57.3 core-minutes); the two commits differ in documents, the key trial's report and its report code only. The unit tests ran on one pytest-xdist worker per core, one ngspice run each. The replay's split comes from its run folders' times.

| Step | 2 cores | 8 cores |
|---|---|---|
| install | 13 s | 12 s |
| netlists | 2 s | 2 s |
| unit tests (6 listed misses) | 478 s (576 passed) | 244 s (577 passed) |
| replay: 43 measurements at 24 direct points | 247 s | 97 s |
| replay: 13 measurements at 8 cold points from two idles each, 12 off-grid values | 567 s | 295 s |
| threshold shift, libraries, mapping, OpenSTA read of the cold library, history check, pending list | 10 s | 8 s |
| `signoff run` (three corners) | 895 s | 398 s |
| whole | 2216 s | 1061 s |

Within `signoff run` (its checks overlap): logic 198 and 48 s, arcs 492 and 113 s (580 items), liberty 4 and 3 s, reference 9 s, faults 401 and 284 s on 2 and 8 cores. The CI run of db4beda, before this work, took 2567 s on 8 cores: unit tests 1541 s run one file after another, replay 94 s, `signoff run` 911 s with faults 760 s. With `fails = "arcs:ITEM"` the two faults caught by arcs rerun only the item that catches them, and both were caught in both runs (DFFHQNx1 D rise setup at tt: the table gave 0.03175 ps, the cell still fails at 2.03 ps; SDFHx2 SE rise setup with D low and SI high: the table gave −13.25 ps, the cell still fails at −11.25 ps).

Projection to the specification's eight corners. The unit tests do not grow with corners. The replay's direct points cost about 10 s each on 2 cores (4 s on 8), so two points at each of the four warm corners not yet written add about 80 s (32 s), and a second cold corner (tt_0p55v_m40c_dvth40) by the cold route adds its 567 s (295 s). `signoff`'s faults do not grow with corners, and the rest of its run, 494 s (114 s) for three corners, grows by about 165 s (38 s) a corner. With the two cold corners by the project's own replay and six in `signoff`:

| Part | 2 cores | 8 cores |
|---|---|---|
| install, netlists and the small steps | 25 s | 22 s |
| unit tests | 478 s | 244 s |
| replay | 1460 s | 720 s |
| `signoff run`, six corners | 1390 s | 512 s |
| whole | 3350 s (56 min) | 1500 s (25 min) |

With all eight corners in `signoff`, its run grows by another 330 s (76 s), to about 61 minutes on 2 cores, past the hour. The cold route is the part that grows most: its two 10 ms idles per state run one after the other, whatever the cores.

## Open items

DFFASRHQNx1's recovery and removal of RESETN and SETN and the kit's non-sequential checks between the two are not built (`signoff/pending`). Minimum pulse width is not measured yet on any cell. A pulse narrower than 1.33 times the slew cannot be made of two whole driver-waveform edges, and the kit's own table reaches the slew itself at 40 ps and above, so the decks need truncated pulses first.

The six cells are labelled with the three starts at the three direct corners (Three starts), and their holds at a rising clock edge with the late start too (README, Measurement); DHLx1's holds at its falling closing edge have none (`plan:late/DHLx1`). At 0.50 V, −40 °C the idle-time test and the history sweep are listed misses (`plan:history/tt_0p50v_m40c_dvth50_direct`), the cold library holds DFFHQNx1 and DHLx1 and leaves out the tables and leakage states that did not settle, and DFFHQx4 and ICGx2 are left out of it (Cold corner without reltol=1e-2 points). The plain transient with a conditioning cycle of half period H puts DFFHQNx1's D fall setup at 80 and 20 ps about 0.12 ps, and at 20 and 40 ps about 0.04 ps, above the written value at a 0.5 ps step, listed misses of the test (`plan:history/DFFHQNx1/setup_fall`). The settling deadline of a trial stands against the deck's 5 ps step, so a trial that reaches its rail within about one step of the deadline can be judged either way. A glitch-bound trial costs about four times a trial that decides on an edge, because of its 1 ps step over the whole window, and ICGx2's no-pulse hold departs most from the kit's tables. SDFHx2's walk at both hot corners ends only at `abstol=1e-11`, so its settled starts and leakage there rest on a walk at another tolerance than those of the other cells.
