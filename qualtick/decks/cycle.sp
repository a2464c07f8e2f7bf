* $cell energy over clock cycles, $corner
.param vdd=$vdd dvth=$dvth
.include $models
.include $netlist
.temp $temp
$options
Vdd VDD 0 {vdd}
Vss VSS 0 0
$sources
X1 $ports $kit_name
Cload $output 0 $load
$start
.control
$control
.endc
.end
