# Threshold shift check

Every device of a converted cell carries `delvtrand={-dvth}`, so the `dvth` of a corner raises the threshold magnitude of every nmos and pmos device by that amount (architecture document, Threshold shift). This check confirms it with Id-Vg sweeps of two kit devices that pass through the same conversion code as the cell netlists.

## What is swept

The devices are the first `nmos_rvt` (N0, nfin=2) and the first `pmos_rvt` (N12, nfin=2) of the DFFHQNx1 subcircuit in the kit SPICE netlist. Each line is converted by `qualtick.kit` exactly as in a cell, and only its four terminals are reconnected to the testbench.

| Setting | Value |
|---|---|
| Models | TT |
| Source and bulk | at the rail (0 V for `nmos_rvt`, 0.7 V for `pmos_rvt`) |
| \|Vds\| | 50 mV |
| \|Vgs\| | 0 to 0.7 V in 2 mV steps, mirrored for `pmos_rvt` |
| Temperature | 25, 125 and -40 °C |
| Requested shift (`.param dvth`) | 0, 25 and 50 mV |

The threshold is the \|Vgs\| at which \|Id\| reaches 100 nA, interpolated in log \|Id\| between the two sweep points around the crossing. A curve that never reaches 100 nA fails the check. The shift is \|Vth\| at the requested `dvth` less \|Vth\| at 0 mV, for the same device and temperature. A row passes when the shift equals the request within 1 mV and has the same sign.

## Running the check

To run the check and write the plot, run:

```
python -m qualtick dvth --plot reports/dvth.png
```

The command prints one row per device, temperature and requested shift, and exits 1 if any row misses. Each sweep is one ngspice run, and the runs are spread over the cores the command may use.

The tests in `tests/test_dvth.py` run the same sweeps. They also require the check to fail on a device line without `delvtrand` and on one with `delvtrand={dvth}`. They compare the knob at 50 mV with the unshifted device driven through a 50 mV DC source in series with its gate. In `python -m pytest -s tests/test_dvth.py` at commit 08468d6 the two gave the same threshold at 25 °C (293.805 mV for `nmos_rvt`, 284.557 mV for `pmos_rvt`).

## Results

The table and the plot below are generated content, written by `python -m qualtick dvth --plot reports/dvth.png` at commit 08468d6 with ngspice 45. CI runs the same command and fails on a miss.

| Device | Temp (°C) | dvth (mV) | \|Vth\| (mV) | Shift (mV) | Verdict |
|---|---|---|---|---|---|
| nmos_rvt | 25 | 0 | 243.80 | 0.00 | pass |
| nmos_rvt | 25 | 25 | 268.81 | 25.00 | pass |
| nmos_rvt | 25 | 50 | 293.80 | 50.00 | pass |
| nmos_rvt | 125 | 0 | 186.01 | 0.00 | pass |
| nmos_rvt | 125 | 25 | 211.01 | 25.00 | pass |
| nmos_rvt | 125 | 50 | 236.01 | 50.00 | pass |
| nmos_rvt | -40 | 0 | 278.98 | 0.00 | pass |
| nmos_rvt | -40 | 25 | 303.97 | 25.00 | pass |
| nmos_rvt | -40 | 50 | 328.98 | 50.00 | pass |
| pmos_rvt | 25 | 0 | 234.56 | 0.00 | pass |
| pmos_rvt | 25 | 25 | 259.56 | 25.00 | pass |
| pmos_rvt | 25 | 50 | 284.56 | 50.00 | pass |
| pmos_rvt | 125 | 0 | 155.61 | 0.00 | pass |
| pmos_rvt | 125 | 25 | 180.61 | 25.00 | pass |
| pmos_rvt | 125 | 50 | 205.61 | 50.00 | pass |
| pmos_rvt | -40 | 0 | 282.96 | 0.00 | pass |
| pmos_rvt | -40 | 25 | 307.96 | 25.00 | pass |
| pmos_rvt | -40 | 50 | 332.96 | 50.00 | pass |

All 18 rows pass.

![Id-Vg of nmos_rvt and pmos_rvt at TT, 25 °C, for requested shifts of 0, 25 and 50 mV](dvth.png)
