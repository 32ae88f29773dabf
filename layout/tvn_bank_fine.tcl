# Fine bank at tap 2: 63 units in binary groups of 1 to 32, with the fixed plates above them
set block tvn_bank_fine
set prefix fine

# Columns from left to right as bit and unit count. Bits 5 and 4 split into halves and bits 3 to 1
# into pairs of columns placed symmetrically, with the single unit of bit 0 in the centre.
set column_order {5 8  4 8  5 8  3 4  2 2  1 1  0 1  1 1  2 2  3 4  5 8  4 8  5 8}
set fixed_columns {1 4 8 11}

# Magic goes on to its prompt after a script error, so the error ends the run here.
if {[catch {source [file join [file dirname [file normalize [info script]]] bank.tcl]}]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
