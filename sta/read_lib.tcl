# Read one Liberty file in OpenSTA and name its library; the library's path is in $::env(LIB)
read_liberty $::env(LIB)
puts "qualtick read [get_name [lindex [get_libs *] end]]"
exit
