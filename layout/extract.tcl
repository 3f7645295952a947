# tia_core extraction

cd build/layout
gds read tia_core.gds
if {[cellname list exists tia_core] eq "0"} {
    puts stderr "extract: build/layout/tia_core.gds holds no tia_core"
    quit -noprompt
}

# Flatten so that every device line in the .ext carries top-cell coordinates
load tia_core
select top cell
flatten tia_core_flat
load tia_core_flat
puts "extract: extracting the flattened core"

# Extract capacitance only, every coupling kept
extract do local
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o tia_core_flat.spice
puts "extract: wrote build/layout/tia_core_flat.ext and tia_core_flat.spice"
quit -noprompt
