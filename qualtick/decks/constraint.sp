* $cell $pin $timing_type search, $corner
.param vdd=$vdd dvth=$dvth sd=5p sc=5p skew=0 cload=$cload tq=100p c0=100p
.include $models
.include $netlist
.temp $temp
$options
Vdd VDD 0 PWL(0 0 20p {vdd})
Vss VSS 0 0
$sources
X1 $ports $kit_name
Cload $output 0 {cload}
.control
$loop
.endc
.end
