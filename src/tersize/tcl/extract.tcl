# Magic extraction of a flattened cell: plain.spice with every net's capacitance, then
# resist.spice with the resistor network of every net but the supplies.

namespace eval tersize::extract {}

proc tersize::extract::run {gds top supplies} {
    drc off
    gds read $gds
    if {[cellname list exists $top] eq 0} {
        error "$gds holds no cell $top"
    }
    load $top
    select top cell
    expand
    port makeall

    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o plain.spice

    # supplies keep their capacitance only
    extresist simplify on
    extresist threshold 0
    extresist tolerance 1e-6
    foreach net $supplies {
        extresist ignore $net
    }
    extresist all
    ext2spice extresist on
    ext2spice -o resist.spice
    puts "tersize: extracted $top"
}
