# trim_sar routed block checks

read_db $::env(FLOW_ODB)

# count antenna violations on the final routes
set antenna_nets [check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)]

# count cells and their area
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
        continue
    }
    if {[string match *decap* [$master getName]] || [string match *fill* [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]

puts "antenna_nets = $antenna_nets"
puts "cells = $cells"
puts "cell_area_um2 = [format %.2f $area]"
puts "die_width_um = [format %.2f [expr {double([$die dx]) / $micron}]]"
puts "die_height_um = [format %.2f [expr {double([$die dy]) / $micron}]]"
