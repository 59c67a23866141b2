# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#            scripts/write_lef.tcl CELL GDS SCHEMATIC CLASS OUT
# CLASS is CORE, "CORE WELLTAP" or "CORE SPACER".

proc fail {message} {
    puts stderr "write_lef: $message"
    quit -noprompt
    exit 1
}

proc subckt_ports {path cell} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    fail "$path has no .subckt $cell"
}

# PORT DIRECTION AND USE
# The kit's order is inputs, VGND, VNB, VPB, VPWR, outputs.
proc port_kind {name seen_supply} {
    switch -- $name {
        VGND - VNB { return {inout ground} }
        VPWR - VPB { return {inout power} }
    }
    if {$seen_supply} {
        return {output signal}
    }
    return {input signal}
}

set argv [lrange $argv [expr {[llength $argv] - 5}] end]
lassign $argv cell gds schematic lefclass out
set ports [subckt_ports $schematic $cell]

gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    fail "$gds has no cell $cell"
}
load $cell
select top cell

set found {}
set index [port first]
while {$index != -1} {
    lappend found [port $index name]
    set index [port $index next]
}
if {[lsort $found] ne [lsort $ports]} {
    fail "labels of $gds ($found) differ from the ports of $schematic ($ports)"
}

set index 1
set seen_supply 0
foreach name $ports {
    if {$name in {VGND VNB VPB VPWR}} {
        set seen_supply 1
    }
    lassign [port_kind $name $seen_supply] direction use
    port $name index $index
    port $name class $direction
    port $name use $use
    incr index
}

property LEFclass $lefclass
property LEFsite unit
property LEFsymmetry "X Y"
lef write $out
quit -noprompt
