# Coarse bank at tap 10: 62 units in binary groups of 2 to 32
set block tvn_bank_coarse
set prefix coarse

# Columns from left to right as bit and unit count, each bit's columns side by side so that its
# plates need no bus or only a short one. Short columns sit at the bottom, next to the resistors.
set column_order {0 2  4 8  4 8  4 8  4 8  2 8  3 8  3 8  1 4}
set fixed_columns {}
set plate_trim {}

# Magic goes on to its prompt after a script error, so the error ends the run here.
if {[catch {source [file join [file dirname [file normalize [info script]]] bank.tcl]}]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
