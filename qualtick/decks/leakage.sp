* $cell leakage per state, $corner
.param vdd=$vdd dvth=$dvth tq=$tq c0=100p slew=20p
.include $models
.include $netlist
.temp $temp
$options
$supply
Vss VSS 0 0
$sources
X1 $ports $kit_name
$loads
.control
$loop
.endc
.end
