# ============================================================================
# report.tcl : routed abidqs_byte timed at one corner
# ============================================================================
# Reads the routed database, its extracted parasitics, one corner's Liberty
# and the committed SDC, and prints what bench/flow.py parses.

foreach name { ABIDQS_ODB ABIDQS_SPEF ABIDQS_LIB ABIDQS_SDC ABIDQS_CORNER } {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
        error "report.tcl: $name is not set"
    }
}
foreach name { ABIDQS_ODB ABIDQS_SPEF ABIDQS_LIB ABIDQS_SDC } {
    if { ![file isfile $::env($name)] } {
        error "report.tcl: missing $::env($name)"
    }
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_db $::env(ABIDQS_ODB)
read_liberty $::env(ABIDQS_LIB)
read_spef $::env(ABIDQS_SPEF)
set ::clock_tree_built 1
source $::env(ABIDQS_SDC)

# ----------------------------------------------------------------------------
# Constraint checks
# ----------------------------------------------------------------------------

puts "== check_setup"
check_setup -verbose
puts "== end"
puts "== unconstrained"
check_setup -verbose -unconstrained_endpoints
puts "== end"

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end"

# The worst endpoint of every path group, as a cross-check
puts "== groups"
report_checks -path_delay max -format end -digits 4
report_checks -path_delay min -format end -digits 4
puts "== end"

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Every instance by master, with the master's area in um2
set block [ord::get_db_block]
set dbu [expr { double([$block getDbUnitsPerMicron]) }]
set count [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr count [$master getName]
    set area([$master getName]) [expr { [$master getWidth] * [$master getHeight] / ($dbu * $dbu) }]
}
puts "== masters"
dict for {name number} $count {
    puts [format "%s %d %.4f" $name $number $area($name)]
}
puts "== end"

set core [$block getCoreArea]
puts "== core"
puts [format "core_area_um2 %.4f" [expr { [$core dx] * [$core dy] / ($dbu * $dbu) }]]
puts [format "flip_flops %d" [llength [all_registers -edge_triggered -cells]]]
puts "== end"

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

set digits 3
puts "== paths"
puts "Worst setup path, $::env(ABIDQS_CORNER)"
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits $digits
puts "Worst hold path, $::env(ABIDQS_CORNER)"
report_checks -path_delay min -group_path_count 1 -digits $digits

puts "FIFO Gray pointer to the first synchroniser stage"
report_checks -path_delay min_max -from $word_clocks -to $sync_inputs -digits $digits
report_checks -path_delay max -from $word_clocks -to $sync_inputs -group_path_count 10 \
    -format end -digits $digits
puts "FIFO storage to the read side"
report_checks -path_delay min_max -from $storage_clocks -to $read_inputs -digits $digits
puts "Reset to the wclk side and the reset synchroniser"
report_checks -path_delay max -from $reset_port -digits $digits
puts "quiet to the first-byte flag"
report_checks -path_delay max -from $logic_clocks -to $word_async -digits $digits
puts "q to the FIFO"
report_checks -path_delay min_max -from $q_ports -digits $digits
puts "== end"
