* Lines added to a copy of DFFHQNx1 for the settled-start tests: node slow charges through
* 1 GOhm with a time constant of about 5 ms, and QN is loaded by a conductance of 10 uS per volt
* on slow, so the clock-to-QN delay from the 1 ms state and from the 10 ms state of the long idle
* differ.
N99 VSS slow VSS VSS nmos_rvt L=2e-08 nfin=1 delvtrand={-dvth}
Rslow VDD slow 1G
Cslow slow VSS 5p
Bload QN VSS I = 10u * v(slow) * v(QN)
