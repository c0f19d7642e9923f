# Magic: flat extraction of one cell, with wiring resistance on every net but the supplies.
# Called as: magic -dnull -noconsole -rcfile RC rc.tcl with CELL, GDS and SUPPLIES in the environment,
# from the folder that takes CELL_flat.ext, CELL_flat_c.spice and CELL_flat_rc.spice.
crashbackups stop
drc off

if {[catch {
    gds readonly true
    gds read $::env(GDS)
    if {[cellname list exists $::env(CELL)] eq 0} { error "no cell $::env(CELL) in $::env(GDS)" }
    load $::env(CELL)
    select top cell
    set flat "$::env(CELL)_flat"
    flatten $flat
    load $flat
    select top cell
    expand

    # capacitance only
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extresist simplify off
    port makeall
    extract all
    ext2spice -o ${flat}_c.spice

    # every node of the extraction; resistor bodies among them are skipped by extresist
    set nets {}
    set ext [open $flat.ext]
    while {[gets $ext line] >= 0} {
        if {[lindex $line 0] eq "node"} { lappend nets [lindex $line 1] }
    }
    close $ext

    # extresist include takes one net a command, and the supplies stay single nodes: VSS is the
    # substrate node, which extresist ignore would still mesh.
    extresist threshold 0
    extresist tolerance 1e-6
    foreach net $nets {
        if {$net ni $::env(SUPPLIES)} { extresist include $net }
    }
    extresist all
    ext2spice extresist on
    ext2spice -o ${flat}_rc.spice
} problem]} {
    puts "RC ERROR: $problem"
} else {
    puts "RC DONE"
}
quit -noprompt
