# lna_core extracted in one of Magic's extraction styles, first with capacitance only and
# then with wire resistance. Run by design/wiring_hr.py with WIRING_GDS and WIRING_STYLE set.

drc off
crashbackups stop

gds read $env(WIRING_GDS)
load lna_core

# The generators label their strips, so only the top cell's labels, the pins, are kept
select top cell
flatten -dotoplabels lna_core_flat
load lna_core_flat
select top cell

extract style $env(WIRING_STYLE)
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o capacitance.spice

# Resistance network, every net
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o resistance.spice

puts "extraction done"
quit -noprompt
