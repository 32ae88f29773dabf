# Coarse bank at tap 10: 62 units in binary groups of 2 to 32
set block tvn_bank_coarse
set prefix coarse

# Columns from left to right as bit and unit count. Bits 4 and 3 split into halves and bits 2 and 1
# into pairs of columns placed symmetrically, with bit 0 whole in the centre, so every group has its
# centroid on the array's centre. Keeping bit 0 in one column keeps its plate buses short, which
# matters because they add to its units' off capacitance more than to any other bit's.
set column_order {4 8  3 8  4 8  2 4  1 2  0 2  1 2  2 4  4 8  3 8  4 8}
set fixed_columns {}

# Magic goes on to its prompt after a script error, so the error ends the run here.
if {[catch {source [file join [file dirname [file normalize [info script]]] bank.tcl]}]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
