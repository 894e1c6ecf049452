# ---------------------------------------------------------------------------
# rangectl.tcl   Magic layout of the RANGE latch and Cf2 gating
# ---------------------------------------------------------------------------
# Run from build/layout. Each column holds one NMOS under one PMOS; the
# gates meet in the middle channel, the NMOS sources and drains reach the
# lower channel and the PMOS ones the upper channel. Nets that appear in
# more than one channel join on a Metal3 riser between two columns. Nets
# and sizes are read from the schematic, so the layout follows it.

set root [file dirname [file dirname [file normalize [info script]]]]

# ---------------------------------------------------------------------------
# Devices from the schematic
# ---------------------------------------------------------------------------
set netlist [open $root/spice/rangectl.sp]
while {[gets $netlist line] >= 0} {
    if {[regexp {^(x\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+\w+\s+(sg13_lv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u} \
            $line - name drain gate source kind w l]} {
        set device($name) [list $kind $w $l $drain $gate $source]
    }
}
close $netlist

set ports {RANGE P1D P1DB P2 GO GOB GV GVB VDD VSS}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# columns, left to right: NMOS and PMOS
set columns {
    xrin  xrip
    xltn  xltp
    xl1n  xl1p
    xl2n  xl2p
    xlfn  xlfp
    xgan1 xgap1
    xgan2 xgap2
    xgon  xgop
    xgvn1 xgvp1
    xgvn2 xgvp2
    xgvin xgvip
}
set pitch 1.4

# tracks of each channel, bottom to top
set tracks(lower)  {RB LD RL RLB GOB GOM GO GVB GV}
set tracks(middle) {P1D P1DB RANGE P2 LD RL RLB GOB GVB}
set tracks(upper)  {RB LD RL RLB GOB GO GVM GVB GV}
set track_pitch 0.6

# Metal3 risers, each right of the column named (1 is the first)
set riser {RB 1  LD 2  RL 3  RLB 4  GOB 6  GO 8  GVB 9  GV 11}

# rows
set vss_y     0.0
set lower_y   1.0                   ;# first track of the lower channel
set nmos_y    6.7                   ;# NMOS centre, gate contact above
set jog_y     7.2                   ;# gate jog of a column whose two gates differ
set middle_y  7.8
set pmos_y   13.4                   ;# PMOS centre, gate contact below
set upper_y  14.2
set vdd_y    20.0

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
source $root/layout/include/drawing.tcl

proc track_y {channel net} {
    global tracks track_pitch lower_y middle_y upper_y
    set index [lsearch -exact $tracks($channel) $net]
    if {$index < 0} { error "rangectl: no $channel track for $net" }
    expr {[set ${channel}_y] + $index*$track_pitch}
}

# connection of a net at x in a channel: the rails take VDD and VSS
proc join_net {channel net x} {
    global reach
    if {$net eq "VSS" || $net eq "VDD"} { return }
    set y [track_y $channel $net]
    via metal1 metal2 $x $y
    lappend reach($channel,$net) $x
}

# Generated cell of a schematic MOS with its gate contact towards the
# middle channel: the cell, the x of its contacts from the centre, the y
# spans of its contacts and of its gate contact
proc shape {instance} {
    global device
    lassign $device($instance) kind w l
    set top [expr {$kind eq "sg13_lv_nmos"}]
    mos_cell $kind-$w-$l $kind rangectl w $w l $l nf 1 doports 0 topc $top botc [expr {1 - $top}] \
        viasrc 0 viadrn 0 viagate 0 poverlap 0 polycov 100
}

file delete -force rangectl.mag rangectl.gds
load rangectl

# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------
set column 0
foreach {nmos pmos} $columns {
    set x [expr {$column*$pitch}]
    foreach {instance y channel toward} [list $nmos $nmos_y lower -1 $pmos $pmos_y upper 1] {
        lassign [shape $instance] cell contact pads gate
        place $cell $x $y
        lassign [lrange $device($instance) 3 5] drain - source
        set end [expr {$toward < 0 ? $vss_y : $vdd_y}]
        foreach {net cx} [list $drain [expr {$x - $contact}] $source [expr {$x + $contact}]] {
            set pad [expr {$y + [lindex $pads [expr {$toward < 0 ? 1 : 0}]]}]
            if {$net eq "VSS" || $net eq "VDD"} {
                vline metal1 $cx $pad $end
            } else {
                vline metal1 $cx $pad [track_y $channel $net]
                join_net $channel $net $cx
            }
        }
        set gate_pad($instance) [expr {$y + ([lindex $gate 0] + [lindex $gate 1])/2}]
    }

    # gates: one strap when both devices share the gate net, else each
    # device reaches its own track, the NMOS one by a jog to the right
    set ngate [lindex $device($nmos) 4]
    set pgate [lindex $device($pmos) 4]
    if {$ngate eq $pgate} {
        vline metal1 $x $gate_pad($nmos) $gate_pad($pmos)
        join_net middle $ngate $x
    } else {
        set up [track_y middle $ngate]
        set down [track_y middle $pgate]
        if {$up < $down} {
            vline metal1 $x $gate_pad($nmos) $up
            join_net middle $ngate $x
        } else {
            set jx [expr {$x + $pitch/2}]
            vline metal1 $x $gate_pad($nmos) $jog_y
            hline metal1 $jog_y $x $jx 0.13
            vline metal1 $jx $jog_y $up
            join_net middle $ngate $jx
        }
        vline metal1 $x $down $gate_pad($pmos)
        join_net middle $pgate $x
    }
    incr column
}
set right [expr {($column - 1)*$pitch}]

# ---------------------------------------------------------------------------
# Risers and tracks
# ---------------------------------------------------------------------------
dict for {net after} $riser {
    set x [expr {($after - 0.5)*$pitch}]
    set ys {}
    foreach channel {lower middle upper} {
        if {[lsearch -exact $tracks($channel) $net] >= 0} {
            set y [track_y $channel $net]
            via metal2 metal3 $x $y
            lappend reach($channel,$net) $x
            lappend ys $y
        }
    }
    vline metal3 $x [lindex $ys 0] [lindex $ys end]
}
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs [lsort -real $reach($key)]
    set ends($key) [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
    hline metal2 [track_y $channel $net] {*}$ends($key)
}

# ---------------------------------------------------------------------------
# Rails, well and ties
# ---------------------------------------------------------------------------
set left  [expr {-$pitch/2}]
set edge  [expr {$right + $pitch}]
rect nwell [expr {$left - 0.1}] [expr {$pmos_y - 0.6}] $edge [expr {$vdd_y + 0.6}]
rect ntap  [expr {$left + 0.3}] [expr {$vdd_y - 0.2}] [expr {$edge - 0.3}] [expr {$vdd_y + 0.2}]
rect ntapc [expr {$left + 0.4}] [expr {$vdd_y - 0.1}] [expr {$edge - 0.4}] [expr {$vdd_y + 0.1}]
hline metal1 $vdd_y [expr {$left + 0.35}] [expr {$edge - 0.35}]
rect ptap  $left [expr {$vss_y - 0.2}] $edge [expr {$vss_y + 0.2}]
rect ptapc [expr {$left + 0.1}] [expr {$vss_y - 0.1}] [expr {$edge - 0.1}] [expr {$vss_y + 0.1}]
hline metal1 $vss_y [expr {$left + 0.05}] [expr {$edge - 0.05}]

# ---------------------------------------------------------------------------
# Ports and inner nets
# ---------------------------------------------------------------------------
foreach {net channel} {RANGE middle P1D middle P1DB middle P2 middle GO lower GOB middle
                       GV lower GVB middle RB lower LD middle RL middle RLB middle GOM lower GVM upper} {
    tag $net metal2 [expr {[lindex $ends($channel,$net) 0] + 0.15}] [track_y $channel $net]
}
tag VDD metal1 [expr {$left + 0.5}] $vdd_y
tag VSS metal1 [expr {$left + 0.5}] $vss_y

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
finish rangectl
