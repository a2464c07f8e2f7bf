* Lines added to a copy of DFFHQNx1 for the settled-start tests: node slow charges through
* 1 GOhm with a time constant of about 1 us, and QN carries 5 fF of load per volt on slow, so
* the clock-to-QN delay keeps moving for far longer than the settling transient is lengthened.
N99 VSS slow VSS VSS nmos_rvt L=2e-08 nfin=1 delvtrand={-dvth}
Rslow VDD slow 1G
Cslow slow VSS 1f
Bload QN VSS I = 5f * v(slow) * ddt(v(QN))
