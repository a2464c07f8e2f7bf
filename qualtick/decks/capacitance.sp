* $cell pin capacitance, charge over swing, $corner
.param vdd=$vdd dvth=$dvth slew=$slew tq=$tq c0=100p
.include $models
.include $netlist
.temp $temp
$options
Vdd VDD 0 PWL(0 0 20p {vdd})
Vss VSS 0 0
$sources
X1 $ports $kit_name
$loads
.control
$loop
.endc
.end
