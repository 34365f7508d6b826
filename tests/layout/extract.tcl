# flat extraction of the drawn array, so that a diffusion shared across cells is seen whole
crashbackups stop
drc off

if {[catch {
    gds read $env(WEYLINE_GDS)
    if {[cellname list exists weyline_array] eq 0} {
        error "no cell weyline_array in $env(WEYLINE_GDS)"
    }
    load weyline_array
    select top cell
    expand
    flatten weyline_array_flat
    load weyline_array_flat

    # areas and perimeters only
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o weyline_array_flat.spice
} problem]} {
    puts "extract.tcl: $problem"
    exit 1
}
puts "extract.tcl: done"
exit 0
