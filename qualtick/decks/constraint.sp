* $cell $pin $timing_type search, $corner
.param vdd=$vdd dvth=$dvth sd=5p sc=5p skew=0 cload=$cload t0=100p high=100p
.include $models
.include $netlist
.temp $temp
$options
Vdd VDD 0 {vdd}
Vss VSS 0 0
$sources
X1 $ports $kit_name
Cload $output 0 {cload}
$start
.control
$loop
.endc
.end
