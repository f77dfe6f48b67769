# one corner of the routed block: openroad -exit flow/sta.tcl, with ANSWER_RESULTS, ANSWER_CORNER and ANSWER_LIB set
set results $::env(ANSWER_RESULTS)
set corner $::env(ANSWER_CORNER)

read_db $results/6_final.odb
read_liberty $::env(ANSWER_LIB)
set ::clock_tree_built 1
read_sdc [file dirname [info script]]/answer.sdc
read_spef $results/6_final.spef

puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"

# placed cells less fill, and their area
set count 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr count
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cell_count = $count"
puts "cell_area_um2 = [format %.2f [expr {$area / $dbu / $dbu}]]"
