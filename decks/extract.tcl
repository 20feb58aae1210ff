# Magic 8.3 RC extraction of one sky130_fd_sc_hd cell.

# Magic writes the coupling capacitors ("cap" lines) of the .ext file in the order of a
# hash table keyed by memory address. extresist sums them in file order, so the order
# changes the last digit of some node capacitances from run to run. Sorting the block
# gives the same .ext, and so the same netlist, on every run.
# wotau.extract fills this file with string.Template, so Tcl dollar signs are doubled.
proc wotau_sort_caps {path} {
    set f [open $$path r]
    set lines [split [read -nonewline $$f] "\n"]
    close $$f
    set caps [lsort [lsearch -all -inline -glob $$lines "cap *"]]
    set out {}
    set i 0
    foreach line $$lines {
        if {[string match "cap *" $$line]} {
            lappend out [lindex $$caps $$i]
            incr i
        } else {
            lappend out $$line
        }
    }
    set f [open $$path w]
    puts $$f [join $$out "\n"]
    close $$f
}

# Magic goes on with the script after a failed command, so each stage checks the file
# it should have written and exits non-zero without it.
if {![file readable {${mag_path}}]} {
    puts stderr "wotau extract: cannot read ${mag_path}"
    exit 2
}

if {[catch {
    # A copy of the kit's .mag in the run folder: Magic writes .ext, .sim, .nodes,
    # .res.ext and .spice beside it, never in the kit.
    load {${mag_path}}
    if {[cellname list self] ne "${cell}"} {
        puts stderr "wotau extract: loaded [cellname list self], expected ${cell}"
        exit 3
    }
    select top cell

    # Devices and lumped parasitics into ${cell}.ext.
    extract all
    if {![file exists ${cell}.ext]} {
        puts stderr "wotau extract: extract all wrote no ${cell}.ext"
        exit 4
    }
    wotau_sort_caps ${cell}.ext

    # The lumped netlist, whose capacitors the RC netlist takes.
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice -f ngspice -o ${cell}.conly.spice
    if {![file exists ${cell}.conly.spice]} {
        puts stderr "wotau extract: ext2spice wrote no ${cell}.conly.spice"
        exit 8
    }

    # extresist in Magic 8.3 reads the .sim and .nodes files that ext2sim writes;
    # without them it writes no resistor network.
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    if {![file exists ${cell}.res.ext]} {
        puts stderr "wotau extract: extresist all wrote no ${cell}.res.ext"
        exit 5
    }

    # "ext2spice lvs" sets cthresh and rthresh to infinity, so cthresh comes after it.
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -f ngspice -o ${cell}.spice
    if {![file exists ${cell}.spice]} {
        puts stderr "wotau extract: ext2spice wrote no ${cell}.spice"
        exit 6
    }
} msg]} {
    puts stderr "wotau extract: $$msg"
    exit 7
}

quit -noprompt
