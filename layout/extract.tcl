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

# Extract a lone unit of each MIM size in the core
# Magic counts the met4 over a MIM's own bottom plate as plate-to-plate
# capacitance on top of the model's value, and a lone unit shows how much.
set channel [open tia_core_flat.ext]
set ext [read $channel]
close $channel
regexp -line {^scale\s+\S+\s+\S+\s+(\S+)} $ext -> lambda
set sizes {}
foreach {- w l} [regexp -all -inline -line {^device csubckt sky130_fd_pr__cap_mim_m3_1 .* w=([0-9]+) l=([0-9]+) } $ext] {
    lappend sizes [format "%.3f %.3f" [expr {$w * $lambda * 1e-8}] [expr {$l * $lambda * 1e-8}]]
}
foreach size [lsort -unique $sizes] {
    lassign $size w l
    set name [string map {. p} mim_${w}_$l]
    load $name -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $w l $l
    extract all
    ext2spice -o $name.spice
    puts "extract: wrote build/layout/$name.spice, a lone MIM unit"
}
quit -noprompt
