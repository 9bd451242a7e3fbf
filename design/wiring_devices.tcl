# Devices of the wiring table, each generated alone and extracted with its capacitance.
# Run by design/wiring_table.py in its own folder, which holds devices.txt.

drc off
crashbackups stop

set handle [open devices.txt]
set entries [split [string trim [read $handle]] \n]
close $handle

foreach entry $entries {
    lassign [split $entry \t] name generator params

    # Same generator call as the layout script, including its tag
    load alone_$name
    box 0um 0um 0um 0um
    magic::gencell $generator $name {*}$params tag $name
    select top cell
    flatten flat_$name

    load flat_$name
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $name.spice
    puts "extracted $name"
}

quit -noprompt
