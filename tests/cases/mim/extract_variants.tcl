# ==============================================================================
# extract_variants.tcl : mim_tile capacitances at Magic's cap corners
# ==============================================================================
# Run from a scratch folder holding mim_tile.gds, with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract_variants.tcl
# Each variant's netlist is written to mim_tile_VARIANT.spice.

gds read mim_tile.gds
load mim_tile

foreach variant {nom hrhc lrlc} {
    if {$variant eq "nom"} {
        extract style ngspice
    } else {
        extract style ngspice($variant)
    }
    extract all
    ext2spice cthresh 0
    ext2spice -o mim_tile_$variant.spice
}
quit -noprompt
