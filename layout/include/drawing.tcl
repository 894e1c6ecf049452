# ---------------------------------------------------------------------------
# drawing.tcl   Magic drawing procedures shared by the cell scripts
# ---------------------------------------------------------------------------
# A script sets the global list ports (the schematic's port order) before
# it labels its ports with tag.

proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vertical and horizontal straps by their centre line
proc vline {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc hline {layer y x1 x2 {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# one cell for each distinct generator call, placed by its origin
proc generated {key generator args} {
    global made
    if {![info exists made($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$generator scratch {*}$args
        select cell scratch
        set made($key) [instance list celldef]
        delete
    }
    return $made($key)
}
# Generated MOS, measured once in its own cell: the cell, the x of its
# contacts from the centre, and the y spans of its diffusion contacts and
# of its gate contacts. parent is the cell being drawn.
proc mos_cell {key kind parent args} {
    global measured
    if {![info exists measured($key)]} {
        set cell [generated $key $kind {*}$args]
        load $cell
        select top cell
        select area [string index $kind end-3]diffc
        lassign [select bbox] - c1 x2 c2
        select area polycont
        lassign [select bbox] - g1 - g2
        load $parent
        set measured($key) [list $cell [expr {$x2 - 0.08}] [list $c1 $c2] [list $g1 $g2]]
    }
    return $measured($key)
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    select clear
}
proc via {bottom top x y {orient inverse}} {
    place [generated $bottom-$top-$orient via metalbot $bottom metaltop $top orient $orient] $x $y
}
proc tag {name layer x y {half 0}} {
    global ports
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    label $name c $layer
    set index [lsearch $ports $name]
    if {$index >= 0} {port make [expr {$index + 1}]}
}

# Sizes of a schematic's devices into the global size: a MOS as its kind,
# W, L and gate net, a capacitor as its side
proc read_sizes {path} {
    global size
    set netlist [open $path]
    while {[gets $netlist line] >= 0} {
        if {[regexp {^(x\w+)\s+\S+\s+(\S+)\s.*(sg13_lv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line - name gate kind w l]} {
            set size($name) [list $kind $w $l $gate]
        } elseif {[regexp {^(x\w+)\s.*cap_cmim\s+w=([0-9.]+)u} $line - name w]} {
            set size($name) $w
        }
    }
    close $netlist
}

# Generated cell of a MOS of read_sizes, its gate contact above the
# channel: the cell, the x of its contacts from the centre, the y of its
# contacts and of its gate contact from the origin
proc schematic_mos {instance parent} {
    global size
    lassign $size($instance) kind w l
    lassign [mos_cell $kind-$w-$l $kind $parent w $w l $l nf 1 doports 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0] cell reach contacts gates
    list $cell $reach [expr {([lindex $contacts 0] + [lindex $contacts 1])/2}] \
        [expr {([lindex $gates 0] + [lindex $gates 1])/2}]
}

# writes the cell, its generated subcells and its GDS, and ends the run
proc finish {cell} {
    select top cell
    puts "$cell: [box values] um"
    writeall force
    gds write $cell
    quit -noprompt
}
