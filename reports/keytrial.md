# Key trial of signoff at the cold corner

Written by `python -m qualtick.keytrial` at commit 5e63ee5, ngspice 45, tt_0p50v_m40c_dvth50_direct. Each key ran in a signoff configuration of its own (`signoff run build/keytrial/KEY.toml --only logic`); where DFFHQNx1's logic run converged, `--only arcs` gave ngspice's clock-to-output delay of each output edge at signoff's grid point, against the library's value there (the project's label; signoff's deck has its own input history, the label the project's); the leakage is the project's DC point of each labelled cold state with the key, against its label; the added current is what the key's shunts carry at the settled states, against 1 % of the smallest cold leakage state of the library's cells. Bounds: delay 0.5 %, leakage 5 %, added current under 1 % (architecture, Cold operating point). This page was written again from that run's results by `--report-only`.

| key | signoff logic converges | delay off | leakage off | added current | accepted |
|---|---|---|---|---|---|
| [spice] options = "reltol=1e-2" | DFFHQNx1, DHLx1 | none | none | 0 pA (0 %) | no: no delay with the key; no leakage with the key |
| [spice] options = "gminsteps=100 srcsteps=100 itl1=1000" | none | none | none | 0 pA (0 %) | no: signoff's logic run does not converge for DFFHQNx1, DHLx1; no delay with the key; no leakage with the key |
| [spice] options = "rshunt=1e9" | DFFHQNx1, DHLx1 | 0.862 % | 9.38e+05 % | 5.18e+04 pA (5.18e+05 %) | no: delay 0.862 % off; leakage 9.38e+05 % off; added current 5.18e+05 % of the smallest state |
| [spice] options = "rshunt=1e12" | DFFHQNx1, DHLx1 | 0.064 % | 936 % | 51.8 pA (518 %) | no: leakage 936 % off; added current 518 % of the smallest state |
| [spice] options = "rshunt=1e13" | DFFHQNx1, DHLx1 | 0.0207 % | none | 5.18 pA (51.8 %) | no: no leakage with the key; added current 51.8 % of the smallest state |
| [spice] options = "rshunt=1e14" | DHLx1 | none | none | 0.518 pA (5.18 %) | no: signoff's logic run does not converge for DFFHQNx1; no delay with the key; no leakage with the key; added current 5.18 % of the smallest state |
| [spice] options = "rshunt=1e15" | DHLx1 | none | none | 0.0518 pA (0.518 %) | no: signoff's logic run does not converge for DFFHQNx1; no delay with the key; no leakage with the key |
| [spice] init = ["optran 0 0 0 100p 2n 0"] | DFFHQNx1, DHLx1 | 0.0199 % | 4.43e+07 % | 0 pA (0 %) | no: leakage 4.43e+07 % off |
| [spice] init = ["optran 0 0 0 1n 1u 0"] | DFFHQNx1 | 0.0323 % | 1.52e+05 % | 0 pA (0 %) | no: signoff's logic run does not converge for DHLx1; leakage 1.52e+05 % off |
| [spice] init = ["optran 0 0 0 1u 10m 0"] | none | none | none | 0 pA (0 %) | no: signoff's logic run does not converge for DFFHQNx1, DHLx1; no delay with the key; no leakage with the key |
| [[cell]] start on the nets that differ by more than half the supply between 0 and 1 stored, at the inputs' first levels | DFFHQNx1, DHLx1 | 0.0207 % | none | 0 pA (0 %) | no: no leakage with the key |
| [[cell]] start on every net of the settled state at the inputs' first levels | DFFHQNx1, DHLx1 | 0.0566 % | none | 0 pA (0 %) | no: no leakage with the key |

Figures per key (ps and pW):

- reltol 1e-2: delay (ps) build/signoff/keytrial-reltol-1e-2/report.json: no delay item of DFFHQNx1_ASAP7_75t_R at tt_0p50v_m40c_dvth50_direct; leakage (pW) 110 none against 10.722, 111 none against 5.0038; 110: no DC point with the key (the op printed no current) 111: no DC point with the key (the op printed no current)
- gmin and source steps: delay (ps) signoff's logic run of the cell does not converge; leakage (pW) 110 none against 10.722, 111 none against 5.0038; 110: no DC point with the key (the op printed no current) 111: no DC point with the key (the op printed no current)
- rshunt 1e9: delay (ps) CLK-QN fall 239.2 against 241.28, CLK-QN rise 240.6 against 240.64; leakage (pW) 110 47356 against 10.722, 111 46933 against 5.0038
- rshunt 1e12: delay (ps) CLK-QN fall 241.13 against 241.28, CLK-QN rise 240.69 against 240.64; leakage (pW) 110 58.435 against 10.722, 111 51.841 against 5.0038
- rshunt 1e13: delay (ps) CLK-QN fall 241.3 against 241.28, CLK-QN rise 240.69 against 240.64; leakage (pW) 110 15.916 against 10.722, 111 none against 5.0038; 111: no DC point with the key (the op printed no current)
- rshunt 1e14: delay (ps) signoff's logic run of the cell does not converge; leakage (pW) 110 none against 10.722, 111 none against 5.0038; 110: no DC point with the key (the op printed no current) 111: no DC point with the key (the op printed no current)
- rshunt 1e15: delay (ps) signoff's logic run of the cell does not converge; leakage (pW) 110 none against 10.722, 111 none against 5.0038; 110: no DC point with the key (the op printed no current) 111: no DC point with the key (the op printed no current)
- optran 2 ns: delay (ps) CLK-QN fall 241.24 against 241.28, CLK-QN rise 240.69 against 240.64; leakage (pW) 110 2.5776e+06 against 10.722, 111 2.2144e+06 against 5.0038
- optran 1 us: delay (ps) CLK-QN fall 241.2 against 241.28, CLK-QN rise 240.69 against 240.64; leakage (pW) 110 -16277 against 10.722, 111 -1276.3 against 5.0038
- optran 10 ms: delay (ps) signoff's logic run of the cell does not converge; leakage (pW) 110 none against 10.722, 111 none against 5.0038; 110: no DC point with the key (the op printed no current) 111: no DC point with the key (the op printed no current)
- start on the storage nets: delay (ps) CLK-QN fall 241.31 against 241.28, CLK-QN rise 240.69 against 240.64; leakage (pW) 110 none against 10.722, 111 none against 5.0038; 110: no DC point with the key (the op printed no current) 111: no DC point with the key (the op printed no current)
- start on every net: delay (ps) CLK-QN fall 241.14 against 241.28, CLK-QN rise 240.69 against 240.64; leakage (pW) 110 none against 10.722, 111 none against 5.0038; 110: no DC point with the key (the op printed no current) 111: no DC point with the key (the op printed no current)
