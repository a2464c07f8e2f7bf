* Ideal flop for search tests: QN falls at the measured edge plus d0*(1 + a/(skew - s0))
* when skew > s0 and stays high otherwise; between s0 and srunt the fall is a runt that
* turns back at 30 % of the supply. The deck supplies t0 (the measured clock edge), skew and vdd.
.subckt IDEALFLOP VSS VDD CLK D QN
.param s0=10p a=2p d0=50p tr=10p srunt=10p
.param tcross='t0 + d0*(1 + a/max(skew - s0, 1e-15))'
Bq QN 0 V = skew <= s0 ? vdd :
+ skew <= srunt ? vdd - 0.7*vdd*max(0, min(1, (time - tcross + tr/2)/tr)) * max(0, min(1, (tcross + 3*tr - time)/tr)) :
+ vdd*max(0, min(1, (tcross + tr/2 - time)/tr))
Rd D 0 1e9
Rc CLK 0 1e9
.ends
