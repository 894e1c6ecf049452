# ---------------------------------------------------------------------------
# ota.tcl   Magic layout of the folded-cascode OTA
# ---------------------------------------------------------------------------
# Run from build/layout. Coordinates are in um with the centre line at
# x = 0: the OUTN half is drawn at x > 0 and the OUTP half mirrored onto
# x < 0. Device sizes are read from the schematic, so the layout follows it.

set root [file dirname [file dirname [file normalize [info script]]]]

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------
set netlist [open $root/spice/ota.sp]
while {[gets $netlist line] >= 0} {
    if {[regexp {^(x\w+)\s.*(sg13_lv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u(?:\s+ng=(\d+))?} $line - name kind w l ng]} {
        set size($name) [list $kind $w $l [expr {$ng eq "" ? 1 : $ng}]]
    }
}
close $netlist

# port order of the schematic
set ports {INP INN OUTP OUTN CMC VBP VBPC VBT VDD VSS}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
source $root/layout/include/drawing.tcl

# Generated MOS of fingers stacked as rows. Returns the cell, the x of its
# contacts from the centre, and the y spans of its contacts and of its
# gate contacts.
proc shape {kind w l rows args} {
    mos_cell $kind-$w-$l-$rows-$args $kind ota w $w l $l nf 1 m $rows {*}$args \
        poverlap 0 polycov 50 doports 0 viasrc 0 viadrn 0 viagate 0
}

# Places a schematic MOS centred on (x, y), its fingers stacked as rows
# with the gate contacts above them (v = 1) or below (v = -1), and draws
# its contact and gate straps on Metal1. A device drawn in parts gets its
# share of fingers. Returns the x of the contact strap nearer the centre
# line, of the farther one and of the gate strap, and the y span of the
# gate strap.
proc mos {instance x y {v 1} {parts 1}} {
    global size
    lassign $size($instance) kind w l fingers
    lassign [shape $kind [expr {double($w)/$fingers}] $l [expr {$fingers/$parts}] topc 1 botc 0] \
        cell reach contacts gates
    place $cell $x $y [expr {$v > 0 ? 0 : "v"}]
    set s [expr {$x < 0 ? -1 : 1}]
    set near [expr {$x - $s*$reach}]
    set far  [expr {$x + $s*$reach}]
    lassign [lsort -real [lmap g $gates {expr {$y + $v*$g}}]] g1 g2
    foreach strap [list $near $far] {
        vline metal1 $strap {*}[lmap c $contacts {expr {$y + $v*$c}}]
    }
    vline metal1 $x $g1 $g2
    return [list $near $far $x [list $g1 $g2]]
}

# y span of a schematic MOS as drawn by mos with v = 1, from its centre
proc extent {instance} {
    global size
    lassign $size($instance) kind w l fingers
    set cell [lindex [shape $kind [expr {double($w)/$fingers}] $l $fingers topc 1 botc 0] 0]
    load $cell
    select top cell
    lassign [box values] - y1 - y2
    load ota
    return [list $y1 $y2]
}

file delete -force ota.mag ota.gds
load ota

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# Each half is a column of stacked fingers: the PMOS source over its
# cascode, then the NMOS cascode over its sink, with one contact strap for
# each inner net. The input pair and the tail sit between the columns, the
# booster loads across the top and the booster inputs at the bottom.

# half the contact pitch of each device, its contacts 0.19 um from the gate
foreach {part instance} {src xsrcn pcas xpcasn ncas xncasn sink xsinkn bamp xbampn bload xbloadn tail xtail in xinp} {
    set half($part) [expr {[lindex $size($instance) 2]/2.0 + 0.19}]
}

# columns, x on the OUTN side
set fold_x    11.2                                         ;# xsrc drain, xpcas source
set out_x     [expr {$fold_x + 2*$half(pcas)}]
set sink_x    [expr {$out_x - 2*$half(ncas)}]
set boost_x   [expr {max($fold_x + 2*$half(src), $sink_x + 2*$half(sink)) + 0.7}]
set ntie_x    [expr {$fold_x + 2*$half(src) + 0.9}]        ;# well tie of the column
set tie_x     9.6                                          ;# substrate tie of the centre
set edge_x    [expr {$boost_x + 0.8}]
set pitch     [expr {2*$half(in)}]                         ;# input pair contacts
set dummy_x   6.6
set tail_x    [expr {0.45 + $half(tail)}]

# rows, y of the device centres and lines: the booster load hangs from the
# top tie, the centre rows from the load, the PMOS stacks follow each other
# down the column and the NMOS rows follow its bottom
lassign [extent xbloadn] load_low load_high
lassign [extent xsrcn]   src_low  src_high
lassign [extent xpcasn]  pcas_low pcas_high

set ntap_y      0.0
set load_y     [expr {$ntap_y - 0.795 + $load_low}]        ;# drawn flipped
set under_y    [expr {$load_y - $load_high}]               ;# bottom of the load
set vbp_y      [expr {$under_y - 0.025}]
set foldp_y    [expr {$under_y - 1.125}]
set foldn_y    [expr {$under_y - 1.725}]
set in_y       [expr {$under_y - 7.525}]
set inp_y      [expr {$under_y - 13.425}]
set inn_y      [expr {$under_y - 14.025}]
set tail_y     [expr {$under_y - 14.625}]
set tailmos_y  [expr {$under_y - 17.925}]
set src_y      [expr {$under_y - 1.165 - $src_high}]
set pcas_y     [expr {$src_y + $src_low - 0.38 - $pcas_high}]
set well_y     [expr {$pcas_y + $pcas_low - 0.03}]         ;# bottom of the PMOS columns
set vbpc_y     [expr {$well_y - 0.6}]
set ncas_y     [expr {$well_y - 5.05}]
set cmc_y      [expr {$well_y - 9.4}]
set sink_y     [expr {$well_y - 12.75}]
set link_y     [expr {$well_y - 16.2}]
set bamp_y     [expr {$well_y - 17.2}]
set ptap_y     [expr {$well_y - 18.5}]

# ---------------------------------------------------------------------------
# Input pair and dummies
# ---------------------------------------------------------------------------
# Each device is two fingers on one diffusion, A B B A with A the xinn
# fingers. The tail contacts sit between A and B, the drains of B share the
# centre contact and those of A are at the ends.
lassign $size(xinp) kind w l
set finger [expr {$w/2.0}]
set quad [generated quad $kind w $finger l $l nf 4 topc 0 botc 1 poverlap 0 polycov 50 \
    doports 0 viasrc 0 viadrn 0 viagate 0]
place $quad 0 $in_y
lassign [shape $kind $finger $l 1 topc 0 botc 1] dummy - contacts gates
lassign [lmap c $contacts {expr {$in_y + $c}}] c1 c2
set bar [expr {$in_y + ([lindex $gates 0] + [lindex $gates 1])/2}]

foreach s {1 -1} {
    set x [expr {$s*2*$pitch}]
    vline metal1 $x $foldp_y $c2
    via metal1 metal2 $x $foldp_y
    set x [expr {$s*$pitch}]
    vline metal1 $x $tail_y $c1
    via metal1 metal2 $x $tail_y
    foreach {k y} [list 0.5 $inp_y 1.5 $inn_y] {
        set x [expr {$s*$k*$pitch}]
        vline metal1 $x $y $bar
        via metal1 metal2 $x $y
    }

    # dummies, gate, drain and source on the substrate tie
    set x [expr {$s*$dummy_x}]
    place $dummy $x $in_y
    foreach d {-1 1} {
        vline metal1 [expr {$x + $d*$pitch/2}] $bar $c2
    }
    hline metal1 $bar [expr {$x - $s*($pitch/2 + 0.13)}] [expr {$s*$tie_x}] 0.13
}
vline metal1 0 $foldn_y $c2
via metal1 metal2 0 $foldn_y

# fold_n runs as far left as fold_p runs right, to load both alike
hline metal2 $foldp_y [expr {-$fold_x}] [expr {2*$pitch + 0.15}]
hline metal2 $foldn_y [expr {-2*$pitch - 0.15}] $fold_x
hline metal2 $inp_y   [expr {-0.5*$pitch - 0.15}] [expr {0.5*$pitch + 0.15}]
hline metal2 $inn_y   [expr {-1.5*$pitch - 0.15}] [expr {1.5*$pitch + 0.15}]
hline metal2 $tail_y  [expr {-$pitch - 0.15}] [expr {$pitch + 0.15}]

# ---------------------------------------------------------------------------
# Tail
# ---------------------------------------------------------------------------
# Drawn in two halves, the drains at the centre.
foreach s {1 -1} {
    lassign [mos xtail [expr {$s*$tail_x}] $tailmos_y 1 2] drain source gate
    vline metal1 $drain $tail_y $tailmos_y
    via metal1 metal2 $drain $tail_y
    via metal1 metal2 $gate $tailmos_y
    hline metal1 $tailmos_y $source [expr {$s*$tie_x}] 0.13
}
hline metal2 $tailmos_y [expr {-$tail_x - 0.15}] [expr {$tail_x + 0.15}]

# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------
foreach {s n} {1 n -1 p} {
    # PMOS source and cascode on the fold strap
    lassign [mos xsrc$n  [expr {$s*($fold_x + $half(src))}]  $src_y]  fold vdd gsrc
    lassign [mos xpcas$n [expr {$s*($fold_x + $half(pcas))}] $pcas_y] - out gate
    vline metal1 $fold $foldp_y $pcas_y
    via metal1 metal2 $fold [expr {$s > 0 ? $foldn_y : $foldp_y}]
    vline metal1 $gate $vbpc_y $pcas_y
    via metal1 metal2 $gate $vbpc_y
    vline metal1 $vdd $src_y $ntap_y

    # booster load across the top, its gate contact below on the VBP strap
    lassign [mos xbload$n [expr {$s*($boost_x - $half(bload))}] $load_y -1] vdd boost - span
    vline metal1 $vdd $load_y $ntap_y
    vline metal1 $gsrc [lindex $span 1] $src_y
    via metal1 metal2 $gsrc $vbp_y

    # NMOS cascode over the sink, sharing the output strap
    lassign [mos xncas$n [expr {$s*($out_x - $half(ncas))}] $ncas_y] sink - gcas
    lassign [mos xsink$n [expr {$s*($sink_x + $half(sink))}] $sink_y] - vss gate span
    vline metal1 $out $pcas_y $ncas_y
    vline metal1 $sink $ncas_y $link_y
    vline metal1 $gate $cmc_y [lindex $span 1]
    via metal1 metal2 $gate $cmc_y
    vline metal1 $vss $sink_y $ptap_y

    # booster input below the sink, its gate on the sink strap
    lassign [mos xbamp$n [expr {$s*($boost_x - $half(bamp))}] $bamp_y] vss - gate span
    vline metal1 $vss $bamp_y $ptap_y
    hline metal1 $link_y $sink $gate 0.13
    vline metal1 $gate $link_y [lindex $span 0]

    # booster output up the outer edge to the load and the cascode gate
    vline metal1 $boost $bamp_y $load_y
    hline metal2 $ncas_y $gcas $boost
    via metal1 metal2 $gcas $ncas_y
    via metal1 metal2 $boost $ncas_y

    tag OUT[string toupper $n] metal1 $out $pcas_y
    tag sink_$n metal1 $sink $ncas_y
    tag boost_$n metal1 $boost $ncas_y
}
hline metal2 $vbp_y  [expr {-$fold_x - $half(src) - 0.15}]  [expr {$fold_x + $half(src) + 0.15}]
hline metal2 $vbpc_y [expr {-$fold_x - $half(pcas) - 0.15}] [expr {$fold_x + $half(pcas) + 0.15}]
hline metal2 $cmc_y  [expr {-$sink_x - $half(sink) - 0.15}] [expr {$sink_x + $half(sink) + 0.15}]

# ---------------------------------------------------------------------------
# Wells and ties
# ---------------------------------------------------------------------------
# The top tie is over 20 um from the cascodes, so each column carries a
# well tie of its own on its outer side (LU.a).
rect nwell  -$edge_x [expr {$under_y - 0.325}] $edge_x [expr {$ntap_y + 0.6}]
rect ntap   [expr {-$edge_x + 0.3}] [expr {$ntap_y - 0.2}] [expr {$edge_x - 0.3}] [expr {$ntap_y + 0.2}]
rect ntapc  [expr {-$edge_x + 0.4}] [expr {$ntap_y - 0.1}] [expr {$edge_x - 0.4}] [expr {$ntap_y + 0.1}]
hline metal1 $ntap_y [expr {-$edge_x + 0.35}] [expr {$edge_x - 0.35}]
foreach s {1 -1} {
    set x [expr {$s*$ntie_x}]
    rect nwell [expr {$s*($fold_x - 0.46)}] $well_y [expr {$x + $s*0.6}] $ntap_y
    rect ntap  [expr {$x - 0.2}] [expr {$well_y + 0.4}] [expr {$x + 0.2}] [expr {$under_y - 0.325}]
    rect ntapc [expr {$x - 0.1}] [expr {$well_y + 0.5}] [expr {$x + 0.1}] [expr {$under_y - 0.425}]
    vline metal1 $x [expr {$well_y + 0.45}] $ntap_y 0.15
}

rect ptap   -$edge_x [expr {$ptap_y - 0.2}] $edge_x [expr {$ptap_y + 0.2}]
rect ptapc  [expr {-$edge_x + 0.1}] [expr {$ptap_y - 0.1}] [expr {$edge_x - 0.1}] [expr {$ptap_y + 0.1}]
hline metal1 $ptap_y [expr {-$edge_x + 0.05}] [expr {$edge_x - 0.05}]
# The long booster inputs cross the centre ties, so each tie stops above
# them and reaches the bottom tie on Metal2.
set tie_y [expr {$link_y + 0.6}]
foreach s {1 -1} {
    set x [expr {$s*$tie_x}]
    rect ptap  [expr {$x - 0.2}] $tie_y [expr {$x + 0.2}] [expr {$foldn_y + 0.2}]
    rect ptapc [expr {$x - 0.1}] [expr {$tie_y + 0.1}] [expr {$x + 0.1}] [expr {$foldn_y + 0.1}]
    vline metal1 $x $tie_y [expr {$foldn_y + 0.15}] 0.15
    vline metal2 $x $ptap_y [expr {$tie_y + 0.2}]
    via metal1 metal2 $x [expr {$tie_y + 0.2}]
    via metal1 metal2 $x $ptap_y
}

# ---------------------------------------------------------------------------
# Ports and inner nets
# ---------------------------------------------------------------------------
foreach {net layer x y} [list \
    INP    metal2 0 $inp_y \
    INN    metal2 0 $inn_y \
    CMC    metal2 0 $cmc_y \
    VBP    metal2 0 $vbp_y \
    VBPC   metal2 0 $vbpc_y \
    VBT    metal2 0 $tailmos_y \
    VDD    metal1 0 $ntap_y \
    VSS    metal1 0 $ptap_y \
    tail   metal2 0 $tail_y \
    fold_p metal2 [expr {-$fold_x}] $foldp_y \
    fold_n metal2 $fold_x $foldn_y] {
    tag $net $layer $x $y
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
finish ota
