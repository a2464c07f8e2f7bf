* $cell settled start, $corner
.param vdd=$vdd dvth=$dvth
.include $models
.include $netlist
.temp $temp
$options
$method
Vdd VDD 0 {vdd}
Vss VSS 0 0
$sources
X1 $ports $kit_name
$initial
.control
$loop
.endc
.end
