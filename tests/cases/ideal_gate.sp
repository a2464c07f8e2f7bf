* Ideal clock gate for glitch-bound search tests: when D falls less than s0 ahead of the measured
* clock edge, Q makes a pulse after the edge whose height is vdd*(s0 - skew)/k, up to a full pulse;
* otherwise Q stays low. The deck supplies t0 (the measured clock edge), skew and vdd.
.subckt IDEALGATE VSS VDD CLK D Q
.param s0=12.1p k=20p
.param height='vdd*max(0, min(1, (s0 - skew)/k))'
Bq Q 0 V = height*max(0, min(1, (time - t0 - 5p)/5p))*max(0, min(1, (t0 + 30p - time)/5p))
Rd D 0 1e9
Rc CLK 0 1e9
.ends
