# ---------------------------------------------------------------------------
# clockgen.tcl   Magic layout of the phase generator
# ---------------------------------------------------------------------------
# Run from build/layout. Coordinates are in um, x from the left edge and
# y from the VSS rail. Device sizes and nets are read from the schematic.

set root [file dirname [file dirname [file normalize [info script]]]]

# ---------------------------------------------------------------------------
# Sizes and nets from the schematic
# ---------------------------------------------------------------------------
set netlist [open $root/spice/clockgen.sp]
while {[gets $netlist line] >= 0} {
    if {[regexp {^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u} \
            $line - name drain gate source bulk kind w l]} {
        set size($name) [list $kind $w $l]
        set pins($name) [list $source $gate $drain]
    }
}
close $netlist
set size(dummy) $size(xp1b_leg0)

# port order of the schematic
set ports {CLK EDGE P1 P1B P1D P1DB P2 P2B VDD VSS}

# nets joined inside the rows rather than on a channel track
set local {reset_mid p1d_mid p2_mid p1b_fast}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
source $root/layout/include/drawing.tcl

proc snap {value} {
    expr {round($value*200)/200.0}
}

# Generated MOS with its gate contact toward the channel (above an NMOS,
# below a PMOS), measured once: the cell, the x of its contacts, the half
# width of its gate pad on Metal1, the x of a channel stub from a contact,
# its half footprint, and the y spans of its diffusion, contacts and gate
# contact.
proc shape {instance} {
    global size measured
    lassign $size($instance) kind w l
    set key $kind-$w-$l
    if {![info exists measured($key)]} {
        set type [string index $kind end-3]
        set top [expr {$type eq "n"}]
        set cell [generated $key $kind w $w l $l nf 1 m 1 topc $top botc [expr {!$top}] \
            poverlap 0 doports 0 viasrc 0 viadrn 0 viagate 0]
        load $cell
        select top cell
        select area ${type}diff
        lassign [select bbox] - d1 dx d2
        select area ${type}diffc
        lassign [select bbox] - c1 cx c2
        select area polycont
        lassign [select bbox] - g1 gx g2
        load clockgen
        set reach [expr {$cx - 0.08}]
        set pad [expr {$gx + 0.05}]
        # A stub passing the gate pad keeps 0.18 um from it (M1.b).
        set stub [snap [expr {max($reach, $pad + 0.27)}]]
        set foot [expr {max($dx, $stub + 0.105)}]
        set measured($key) [list $cell $reach $pad $stub $foot [list $d1 $d2] [list $c1 $c2] [list $g1 $g2]]
    }
    return $measured($key)
}
proc foot {instance} {
    if {$instance eq ""} {return 0}
    lindex [shape $instance] 4
}

file delete -force clockgen.mag clockgen.gds
load clockgen

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# NMOS row on the VSS rail, a channel of Metal2 tracks, PMOS row under the
# VDD rail and the three starved pull-ups above it. Every device has its
# gate contact toward the channel. Sources on a rail go straight to it,
# other terminals drop a Metal1 stub to the track of their net. A PMOS
# over an NMOS shares every stub they both drop.
set gap 0.3

proc column {upper lower} {
    global x gap at
    set half [expr {max([foot $upper], [foot $lower])}]
    foreach instance [list $upper $lower] {
        if {$instance ne ""} {set at($instance) [snap [expr {$x + $half}]]}
    }
    set x [expr {$x + 2*$half + $gap}]
}

set left 0.0
set x [expr {$left + 0.4}]

# inputs
column xclkin_p  xclkin_n
column xclkbuf_p xclkbuf_n
column xedgein_p xedgein_n
column xrsten_pa xrsten_na
column xrsten_pb xrsten_nb

# hold-off stages, alike: pull-down, ramp capacitor, hold inverter
set stages {
    {xp1dly_pd  xp1dly_c  xp1hld_p  xp1hld_n  xp1dly_pu  P1  p1_ramp}
    {xp1ddly_pd xp1ddly_c xp1dhld_p xp1dhld_n xp1ddly_pu P1D p1d_ramp}
    {xp2dly_pd  xp2dly_c  xp2hld_p  xp2hld_n  xp2dly_pu  P2  p2_ramp}
}
foreach stage $stages {
    lassign $stage pull_down capacitor hold_p hold_n
    column "" $pull_down
    column "" $capacitor
    column $hold_p $hold_n
}

# enables
column xp1den_pa xp1den_na
column xp1den_pb xp1den_nb
column xp2en_pa  xp2en_na
column xp2en_pb  xp2en_nb
column xp2pre_p  xp2pre_n

# P1B driver, five legs between dummies with the EDGE enable beside them.
# The pull-down sits under leg4 and its gate strap reaches the leg gates.
set legs {dummy xp1b_leg0 xp1b_leg1 xp1b_leg2 xp1b_leg3 xp1b_leg4 dummy}
set row {}
foreach instance $legs {
    set half [foot $instance]
    lappend row [snap [expr {$x + $half}]]
    set x [expr {$x + 2*$half + $gap}]
}
set leg_x   [lrange $row 1 5]
set dummy_x [list [lindex $row 0] [lindex $row 6]]
set at(xp1b_n) [lindex $leg_x 4]
column xp1b_en ""

# output drivers at the right edge
column xp1_p   xp1_n
column xp1d_p  xp1d_n
column xp1db_p xp1db_n
column xp2_p   xp2_n
column xp2b_p  xp2b_n
set right [snap [expr {$x + 0.1}]]

# ---------------------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------------------
# Each terminal that leaves its row is a stub: side n rises from the NMOS
# row, side p drops from the PMOS row.
set nmos {}
set pmos {}
foreach instance [lsort [array names at]] {
    if {[string match *nmos [lindex $size($instance) 0]]} {lappend nmos $instance} {lappend pmos $instance}
}
set rail(n) VSS
set rail(p) VDD

# The enable's drain faces the legs.
set swapped {xp1b_en}

proc terminals {instance} {
    global at pins swapped
    lassign [shape $instance] cell reach pad stub
    lassign $pins($instance) source gate drain
    set x $at($instance)
    if {$instance in $swapped} {lassign [list $drain $source] source drain}
    list [list $source [expr {$x - $reach}] [expr {$x - $stub}]] \
         [list $gate $x $x] \
         [list $drain [expr {$x + $reach}] [expr {$x + $stub}]]
}

set stubs {}
foreach side {n p} {
    foreach instance [set [expr {$side eq "n" ? "nmos" : "pmos"}]] {
        foreach terminal [terminals $instance] {
            lassign $terminal net contact x
            if {$net eq $rail($side) || $net in $local} continue
            lappend stubs [list $net $side $x $instance]
            lappend joins($net) $x
        }
    }
}

# ---------------------------------------------------------------------------
# Pull-up positions
# ---------------------------------------------------------------------------
# Each starved pull-up starts above the ramp capacitor of its own stage,
# where its gate and its drain drop to their tracks on Metal3. The three
# are alike and step up one stage at a time, a staircase over the rows.
lassign [shape xp1dly_pu] pu_cell pu_reach pu_pad
set drops {}
foreach stage $stages {
    lassign $stage - capacitor - - pull_up gate ramp
    set ramp_x [snap [expr {$at($capacitor) - 0.5}]]
    set gate_x [snap [expr {$at($capacitor) + 0.5}]]
    set pu_at($pull_up) [snap [expr {$ramp_x + 0.45 + $pu_reach}]]
    lappend drops [list $pull_up $gate $gate_x $ramp $ramp_x]
    lappend joins($gate) $gate_x
    lappend joins($ramp) $ramp_x
}

# the P1B bus over the legs drops to its track beside leg4
set p1b_drop [snap [expr {[lindex $leg_x 4] + 0.3}]]
lappend joins(P1B) $p1b_drop

# ports leave at the cell edges, inputs left and phases right
foreach net {CLK EDGE} {lappend joins($net) [expr {$left + 0.2}]}
foreach net {P1 P1B P1D P1DB P2 P2B} {lappend joins($net) [expr {$right - 0.2}]}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------
# Each net has one Metal2 segment from its first join to its last, and
# nets that do not overlap share a track. The ramps and P1B lie on the
# lowest track, and the track above stays empty over their length, so the
# three ramps see alike neighbours and no other phase loads the P1B edge.
set pitch 0.42
foreach net [array names joins] {
    set xs [lsort -real $joins($net)]
    set x2 [expr {[lindex $xs end] + 0.145}]
    # at least 0.75 um long for the Metal2 area (M2.d)
    set span($net) [list [expr {min([lindex $xs 0] - 0.145, $x2 - 0.75)}] $x2]
}
array set track {
    p1_ramp 0   p1d_ramp 0   p2_ramp 0   P1B 0   EDGE 0   p2_en 0
    CLK 1
    P1DB 2      clock_bar 2  p1d_gate 2  p2_held 2
    clock_buf 3 P2B 3        p2_gate 3
    edge_bar 4
    reset_en 5
    P1 6
    p1_held 7
    P1D 8
    p1d_held 9
    P2 10
}
foreach net [array names span] {
    if {![info exists track($net)]} { error "clockgen: no track for $net" }
}
set tracks [expr {[::tcl::mathfunc::max {*}[lmap net [array names track] {set track($net)}]] + 1}]

# ---------------------------------------------------------------------------
# Rows, y
# ---------------------------------------------------------------------------
# NMOS gate contacts share one top line, PMOS gate contacts one bottom line.
set npad 0.0
foreach instance $nmos {
    lassign [shape $instance] - - - - - diff - gates
    set npad [expr {max($npad, 0.6 + [lindex $gates 1] - [lindex $diff 0])}]
}
set npad [snap $npad]
set track0 [snap [expr {$npad + 0.4}]]
proc track_y {net} {
    global track track0 pitch
    expr {$track0 + $pitch*$track($net)}
}
set ppad [snap [expr {$track0 + $pitch*($tracks - 1) + 0.65}]]

proc origin {instance} {
    global npad ppad size
    lassign [shape $instance] - - - - - - - gates
    if {[string match *nmos [lindex $size($instance) 0]]} {
        return [expr {$npad - [lindex $gates 1]}]
    }
    expr {$ppad - [lindex $gates 0]}
}

# buses over the legs, then the VDD rail above the tallest PMOS
lassign [shape xp1b_leg0] leg_cell leg_reach leg_pad - - - leg_contacts leg_gates
set leg_y  [origin xp1b_leg0]
set fast_y [snap [expr {$leg_y + [lindex $leg_contacts 1] + 0.45}]]
set p1b_y  [snap [expr {$fast_y + 0.6}]]
set vdd_y  [expr {$p1b_y + 0.5}]
foreach instance $pmos {
    lassign [shape $instance] - - - - - diff
    set vdd_y [expr {max($vdd_y, [origin $instance] + [lindex $diff 1] + 0.55)}]
}
set vdd_y [snap $vdd_y]

# ---------------------------------------------------------------------------
# Devices and rail straps
# ---------------------------------------------------------------------------
foreach instance [concat $nmos $pmos] {
    lassign [shape $instance] cell reach pad - - - contacts
    set y [origin $instance]
    set side [expr {$instance in $nmos ? "n" : "p"}]
    if {$side eq "n"} {
        set from [expr {$y + [lindex $contacts 0]}]
        set to 0.0
    } else {
        set from [expr {$y + [lindex $contacts 1]}]
        set to $vdd_y
    }
    place $cell $at($instance) $y
    foreach terminal [lreplace [terminals $instance] 1 1] {
        lassign $terminal net x
        if {$net eq $rail($side)} {vline metal1 $x $from $to 0.13}
    }
}

# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------
# A stub from a contact passes the gate pad at the stub's x and covers
# the contact's far edge.
foreach entry $stubs {
    lassign $entry net side x instance
    set y [track_y $net]
    lassign [shape $instance] - - - - - - contacts gates
    set base [origin $instance]
    if {$x == $at($instance)} {set ends $gates} {set ends $contacts}
    if {$side eq "n"} {
        vline metal1 $x [expr {$base + [lindex $ends 0]}] [expr {$y + 0.145}] 0.08
    } else {
        vline metal1 $x [expr {$y - 0.145}] [expr {$base + [lindex $ends 1]}] 0.08
    }
    if {![info exists landed($x,$y)]} {
        via metal1 metal2 $x $y
        set landed($x,$y) 1
    }
}

foreach net [array names track] {
    hline metal2 [track_y $net] {*}$span($net) 0.1
}

# Stubs of different nets keep apart where they overlap in y.
set checked {}
foreach entry $stubs {
    lassign $entry net side x
    set y [track_y $net]
    if {$side eq "n"} {set extent [list $npad $y]} {set extent [list $y $ppad]}
    foreach other $checked {
        lassign $other net2 x2 extent2
        if {$net ne $net2 && abs($x - $x2) < 0.385
                && [lindex $extent 0] < [lindex $extent2 1] + 0.4 && [lindex $extent2 0] < [lindex $extent 1] + 0.4} {
            error "stubs of $net and $net2 cross at x $x"
        }
    }
    lappend checked [list $net $x $extent]
}

# ---------------------------------------------------------------------------
# P1B legs
# ---------------------------------------------------------------------------
# Five equal legs in one row, sources left and drains right, between two
# dummies on VDD. Their gates share a Metal1 bar under the gate contacts,
# which the pull-down's gate strap reaches from the reset_en track.
foreach x [concat $leg_x $dummy_x] {place $leg_cell $x $leg_y}
set bar_top [expr {$ppad + 0.04}]
rect metal1 [expr {[lindex $leg_x 0] - $leg_pad}] [expr {$ppad - 0.16}] \
    [expr {[lindex $leg_x 4] + $leg_pad}] $bar_top
vline metal1 $at(xp1b_n) [expr {[track_y reset_en] + 0.145}] $bar_top 0.08

set contact_y [expr {$leg_y + [lindex $leg_contacts 0]}]
foreach x $leg_x k {0 1 2 3 4} {
    set source [expr {$x - $leg_reach}]
    set drain  [expr {$x + $leg_reach}]
    if {$k == 0} {
        vline metal1 $source $contact_y $vdd_y 0.13
    } else {
        vline metal1 $source $contact_y [expr {$fast_y + 0.145}] 0.08
        via metal1 metal2 $source $fast_y
    }
    vline metal1 $drain $contact_y [expr {$p1b_y + 0.145}] 0.08
    via metal1 metal2 $drain $p1b_y
}

# dummies: gate pad joined to the source contact, both contacts on VDD
foreach x $dummy_x {
    rect metal1 [expr {$x - $leg_reach - 0.13}] [expr {$leg_y + [lindex $leg_gates 0]}] \
        [expr {$x - $leg_pad + 0.1}] [expr {$contact_y + 0.05}]
    foreach contact [list [expr {$x - $leg_reach}] [expr {$x + $leg_reach}]] {
        vline metal1 $contact $contact_y $vdd_y 0.13
    }
}

# p1b_fast bus from the enabled legs to the enable's drain
set enable_drain [expr {$at(xp1b_en) - [lindex [shape xp1b_en] 1]}]
hline metal2 $fast_y [expr {[lindex $leg_x 1] - $leg_reach - 0.145}] [expr {$enable_drain + 0.145}] 0.1
via metal1 metal2 $enable_drain $fast_y

# P1B bus, dropped to its track on Metal3
hline metal2 $p1b_y [expr {[lindex $leg_x 0] + $leg_reach - 0.145}] [expr {[lindex $leg_x 4] + $leg_reach + 0.145}] 0.1
via metal2 metal3 $p1b_drop $p1b_y
vline metal3 $p1b_drop [track_y P1B] $p1b_y 0.1
via metal2 metal3 $p1b_drop [track_y P1B]

# ---------------------------------------------------------------------------
# Series pairs
# ---------------------------------------------------------------------------
# The mid net of each PMOS pair is a Metal1 bar between the facing contacts.
foreach {upper lower net} {xrsten_pa xrsten_pb reset_mid xp1den_pa xp1den_pb p1d_mid xp2en_pa xp2en_pb p2_mid} {
    lassign [shape $upper] - reach - - - - contacts
    set y [origin $upper]
    set x1 [expr {$at($upper) + $reach - 0.13}]
    set x2 [expr {$at($lower) - $reach + 0.13}]
    rect metal1 $x1 [expr {$y + [lindex $contacts 0]}] $x2 [expr {$y + [lindex $contacts 1]}]
    tag $net metal1 [expr {($x1 + $x2)/2}] [expr {$y + [lindex $contacts 0] + 0.08}]
}

# ---------------------------------------------------------------------------
# Pull-up staircase
# ---------------------------------------------------------------------------
# The source strap at the right end clears the pull-up's own gate pad.
lassign [shape xp1dly_pu] - - - - - pu_diff pu_contacts pu_gates
set pu_low   [expr {min([lindex $pu_diff 0], [lindex $pu_gates 0])}]
set pu_high  [expr {max([lindex $pu_diff 1], [lindex $pu_gates 1])}]
set pu_pitch [snap [expr {$pu_high - $pu_low + 0.8}]]
set pu_y     [snap [expr {$vdd_y + 0.6 - $pu_low}]]
set pu_gate_y    [expr {([lindex $pu_gates 0] + [lindex $pu_gates 1])/2}]
set pu_contact_y [expr {([lindex $pu_contacts 0] + [lindex $pu_contacts 1])/2}]

foreach drop $drops k {0 1 2} {
    lassign $drop pull_up gate gate_x ramp ramp_x
    set x $pu_at($pull_up)
    set y [snap [expr {$pu_y + $k*$pu_pitch}]]
    place $pu_cell $x $y

    set strap [expr {$x + $pu_pad + 0.18}]
    rect metal1 $strap $vdd_y [expr {$x + $pu_reach + 0.23}] [expr {$y + [lindex $pu_contacts 1]}]

    rect metal1 [expr {$ramp_x - 0.105}] [expr {$y + [lindex $pu_contacts 0]}] \
        [expr {$x - $pu_reach}] [expr {$y + [lindex $pu_contacts 1]}]
    foreach {net drop_x drop_y} [list $gate $gate_x [expr {$y + $pu_gate_y}] $ramp $ramp_x [expr {$y + $pu_contact_y}]] {
        via metal1 metal3 $drop_x $drop_y
        vline metal3 $drop_x [track_y $net] $drop_y 0.1
        via metal2 metal3 $drop_x [track_y $net]
    }
}
set pu_top [expr {$pu_y + 2*$pu_pitch + $pu_high}]

# ---------------------------------------------------------------------------
# Wells and ties
# ---------------------------------------------------------------------------
rect nwell $left [expr {$ppad - 0.25}] $right [expr {$pu_top + 0.4}]
rect ntap  [expr {$left + 0.3}] [expr {$vdd_y - 0.2}] [expr {$right - 0.3}] [expr {$vdd_y + 0.2}]
rect ntapc [expr {$left + 0.4}] [expr {$vdd_y - 0.1}] [expr {$right - 0.4}] [expr {$vdd_y + 0.1}]
hline metal1 $vdd_y [expr {$left + 0.35}] [expr {$right - 0.35}] 0.15

rect ptap  $left -0.2 $right 0.2
rect ptapc [expr {$left + 0.1}] -0.1 [expr {$right - 0.1}] 0.1
hline metal1 0 [expr {$left + 0.05}] [expr {$right - 0.05}] 0.15

# ---------------------------------------------------------------------------
# Ports and inner nets
# ---------------------------------------------------------------------------
foreach net {CLK EDGE} {tag $net metal2 [expr {$left + 0.2}] [track_y $net]}
foreach net {P1 P1B P1D P1DB P2 P2B} {tag $net metal2 [expr {$right - 0.2}] [track_y $net]}
tag VDD metal1 [expr {$left + 0.6}] $vdd_y
tag VSS metal1 [expr {$left + 0.6}] 0
foreach net {clock_bar clock_buf reset_en edge_bar p1_ramp p1_held p1d_gate p1d_ramp p1d_held
             p2_en p2_gate p2_ramp p2_held} {
    lassign $span($net) x1 x2
    tag $net metal2 [expr {($x1 + $x2)/2}] [track_y $net]
}
tag p1b_fast metal2 [expr {[lindex $leg_x 1] - $leg_reach}] $fast_y

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
finish clockgen
