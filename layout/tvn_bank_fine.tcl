# Fine bank at tap 2: 63 units in binary groups of 1 to 32, with the fixed plates above them
set block tvn_bank_fine
set prefix fine

# Columns from left to right as bit and unit count, each bit's columns side by side so that its
# plates need no bus or only a short one. Short columns sit at the bottom, next to the resistors.
set column_order {0 1  5 8  5 8  5 8  5 8  2 4  4 8  4 8  3 8  1 2}
set fixed_columns {1 3 6 8}

# Length in um of each plate's trim line in every column of a bit (see bank.tcl), set from the bank
# bench at ss_hot on the extracted bank
set plate_trim {2 3.7  3 16.6  4 9.6  5 3.9}

# Magic goes on to its prompt after a script error, so the error ends the run here.
if {[catch {source [file join [file dirname [file normalize [info script]]] bank.tcl]}]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
