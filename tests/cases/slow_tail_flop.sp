* Flop with a slow output tail
* the tests load the ideal flop's description with this netlist, so the subcircuit keeps its name
.subckt IDEALFLOP VSS VDD CLK D QN
.param s0=10.1p d0=50p tr=10p knee=0.2 tail=40p
.param tc='t0 + d0'
* QN falls only above a skew of s0, and then at the same time whatever the skew. It crosses 50 % of
* the supply at tc, slows at 20 % (tc + 3 ps) and reaches 10 % at tc + 23 ps.
Bq QN 0 V = skew <= s0 ? vdd :
+ vdd*max(max(0, min(1, (tc + tr/2 - time)/tr)), knee*max(0, min(1, (tc + tr*(0.5 - knee) + tail - time)/tail)))
* place a time point every 0.5 ps from 10 ps before the edge, because the deadline check reads QN
* only at time points and the trial's 5 ps step would hide a margin of a few ps
Vtick tick 0 PULSE(0 1 {tc - 10p} 0.5p 0.5p 0.5p 2p)
Rtick tick 0 1k
Rd D 0 1e9
Rc CLK 0 1e9
.ends
