* $cell pin capacitance, charge over swing, $corner
.param vdd=$vdd dvth=$dvth slew=$slew tq=$tq c0=100p
.include $models
.include $netlist
.temp $temp
$options
Vdd VDD 0 {vdd}
Vss VSS 0 0
$sources
X1 $ports $kit_name
$loads
$start
.control
$loop
.endc
.end
