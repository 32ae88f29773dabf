# Flat extraction of a drawn bank with each bit's parallel switches merged into one device.
# The Makefile runs this in build/merged with BANK set to the cell's name. It also writes the
# unmerged netlist of the same extraction, which the bank bench compares with the merged one.

set block $env(BANK)
set root [file dirname [file dirname [file normalize [info script]]]]

# Flatten under the cell's own name, so the netlist's subcircuit keeps it. The port labels and
# their order come through the flatten.
if {[catch {
    gds read $root/build/layout/$block.gds
    cellname rename $block ${block}_drawn
    load ${block}_drawn
    select top cell
    flatten $block
    load $block
    cellname delete ${block}_drawn

    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o $block.spice

    # the same extraction unmerged, for the bank bench's comparison
    ext2spice merge none
    ext2spice -o $block.unmerged.spice
}]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
