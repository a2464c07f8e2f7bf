* $cell clock to output, both output edges, $corner
.param vdd=$vdd dvth=$dvth slew=5p cload=0.72f dslew=$dslew tq=$tq c0=100p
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
