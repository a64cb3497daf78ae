# ==========================================================================
# keep_columns.tcl  three-state read columns kept whole
# ==========================================================================

# OpenROAD counts only the first driver of a net, so eliminate_dead_logic would remove every other
# word on a shared RBL column. Each net with a bidirectional pin is marked dont_touch, which keeps
# all its drivers and keeps the resizer from buffering a net that has several.
set columns {}
foreach pin [get_pins -hierarchical * -filter "direction == bidirect"] {
    lappend columns [get_full_name [get_nets -of_objects $pin]]
}
set columns [lsort -unique $columns]
if { [llength $columns] == 0 } {
    error "keep_columns: no net with a bidirectional pin, so the array's Liberty lacks its inout RBL"
}
set_dont_touch [get_nets $columns]
puts "keep_columns: dont_touch on [llength $columns] three-state nets: $columns"
