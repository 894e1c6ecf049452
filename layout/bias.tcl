# ---------------------------------------------------------------------------
# bias.tcl   Magic layout of the bias mirror and VCM driver
# ---------------------------------------------------------------------------
# Run from build/layout. Coordinates are in um. The mirrors are rows of
# single fingers turned by 90 degrees, so each finger's contacts lie above
# and below its gate and its gate contact to its right. Device sizes are
# read from the schematic, so the layout follows it.

set root [file dirname [file dirname [file normalize [info script]]]]

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------
set netlist [open $root/spice/bias.sp]
while {[gets $netlist line] >= 0} {
    if {[regexp {^(x\w+)\s.*(sg13_lv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u(?:\s+ng=(\d+))?} $line - name kind w l ng]} {
        set size($name) [list $kind $w $l [expr {$ng eq "" ? 1 : $ng}]]
    } elseif {[regexp {^(x\w+)\s.*cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line - name w l]} {
        set size($name) [list cap_cmim $w $l 1]
    }
}
close $netlist

# port order of the schematic
set ports {IBIAS VBP VBPC VBN VBT VCM VDD VSS}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
source $root/layout/include/drawing.tcl

# Generated single finger of an instance, measured once as drawn by the
# generator: the cell, the distance of its contacts from the centre, the
# span of its contacts and of its gate contact across the finger, the half
# length of the gate contact, and the half height and the span across of
# the cell.
proc unit {instance} {
    global size measured
    lassign $size($instance) kind w l fingers
    set w [expr {double($w)/$fingers}]
    set key $kind-$w-$l
    if {![info exists measured($key)]} {
        set cell [generated $key $kind w $w l $l nf 1 m 1 poverlap 0 polycov 50 \
            doports 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0]
        load $cell
        select top cell
        lassign [box values] - low half high
        select area [string index $kind end-3]diffc
        lassign [select bbox] - c1 x2 c2
        select area polycont
        lassign [select bbox] - g1 p2 g2
        load bias
        set measured($key) [list $cell [expr {$x2 - 0.08}] $c1 $c2 $g1 $g2 $p2 $half [expr {$high - $low}]]
    }
    return $measured($key)
}

# Places a finger of an instance turned by 90 degrees, centred on (x, y).
# Returns the x of its contact strap, the y of its lower and upper
# contacts, the x of its gate strap and the y span of its gate contact.
proc finger {instance x y} {
    lassign [unit $instance] cell reach c1 c2 g1 g2 p2
    place $cell $x $y 90
    return [list [expr {$x + ($c1 + $c2)/2}] [expr {$y - $reach}] [expr {$y + $reach}] \
        [expr {$x + ($g1 + $g2)/2}] [expr {$y - $p2}] [expr {$y + $p2}]]
}

# strap over a gate contact, as wide as it
proc gate {x y1 y2} {
    vline metal1 $x $y1 $y2 0.08
}

# Ties gate and drain of a diode finger: its gate strap runs to the
# contact at y and a bar joins it to the contact strap.
proc diode {strap y gate g1 g2} {
    gate $gate [expr {min($y, $g1)}] [expr {max($y, $g2)}]
    hline metal1 $y [expr {$strap - 0.13}] [expr {$gate + 0.08}] 0.13
}

# Covers a dummy finger with Metal1, which ties its gate, drain and source.
proc dummy {instance x y} {
    lassign [finger $instance $x $y] strap low high gate
    rect metal1 [expr {$strap - 0.13}] [expr {$low - 0.13}] [expr {$gate + 0.08}] [expr {$high + 0.13}]
    return [list $strap $low $high]
}

# half height of an instance's finger as placed by finger
proc reach {instance} {
    lindex [unit $instance] 7
}

file delete -force bias.mag bias.gds
load bias

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# From the bottom: the substrate tie, the NMOS mirror on VBN and its
# cascodes on IBIAS, a channel of Metal2 buses for VCM, VBT, VBPC and VBP,
# then the n-well with the PMOS cascodes on VBPC, the PMOS mirror on VBP,
# the well tie and xbpc_x. The divider row lies above the well with the
# shift and follower devices, under a second substrate tie. The
# decoupling capacitor stands to the right.

set nmos_pitch 1.7
set pmos_pitch [expr {[lindex [unit xbp_c] end] + 0.22}]
set nmos_x0    1.0
set pmos_x0    4.6
for {set i 0} {$i < 9} {incr i} {set xn($i) [expr {$nmos_x0 + $i*$nmos_pitch}]}
for {set i 0} {$i < 5} {incr i} {set xp($i) [expr {$pmos_x0 + $i*$pmos_pitch}]}

set ptap_y    0.0
set mirror_y  [expr {$ptap_y + 0.8 + [reach xref]}]
set cascode_y [expr {$mirror_y + [reach xref] + 0.6 + [reach xref_top]}]
set vcm_y     [expr {$cascode_y + [reach xref_top] + 0.8}]
set vbt_y     [expr {$vcm_y + 0.7}]
set vbpc_y    [expr {$vbt_y + 0.7}]
set vbp_y     [expr {$vbpc_y + 0.7}]
set well_y    [expr {$vbp_y + 0.4}]                        ;# bottom of the n-well
set pcas_y    [expr {$well_y + [reach xbp_c]}]
set pmir_y    [expr {$pcas_y + [reach xbp_c] + 1.38 + [reach xbp]}]
set ntap_y    [expr {$pmir_y + [reach xbp] + 0.4}]
set wide_y    [expr {$ntap_y + 1.975}]                     ;# xbpc_x, drawn flipped
set top_y     [expr {$wide_y + 1.405}]                     ;# top of the n-well
# Magic draws nBuLay under every tapped well, so wells of other nets stand
# 3.2 um apart (NBL.c).
set div_y     [expr {$top_y + 3.3 + [reach xdiv_1]}]
set ptop_y    [expr {$div_y + [reach xdiv_1] + 0.75}]

set shift_x   32.9                                         ;# xshift
set follow_x  36.0                                         ;# xfollow
set riser_x   30.9                                         ;# shift up the right side
set vcm_x     38.0                                         ;# VCM up the right side
set spine_x   -0.5                                         ;# VSS between the ties
set edge_x    [expr {$xp(4) + 3.5}]
set cap_x     39.3

# ---------------------------------------------------------------------------
# NMOS mirror and cascodes
# ---------------------------------------------------------------------------
# One row of 0.4 um / 8 um fingers on VBN, A B C D B A between dummies,
# and the cascodes above in the same order, each over its sink.
set mirror  {- xfollow_b xref xbpc_n xbp_n xref xfollow_b -}
set cascode {- xfollow_c xref_top xbpc_c xbp_nc xref_top xfollow_c -}
set join_y  [expr {$mirror_y + [reach xref] + 0.3}]

foreach i {0 7} {
    lassign [dummy xref $xn($i) $mirror_y] strap low high
    lassign [dummy xref_top $xn($i) $cascode_y] - clow
    vline metal1 $strap $ptap_y $low
    vline metal1 $strap $high $clow
}
for {set i 1} {$i < 7} {incr i} {
    set sink [lindex $mirror $i]
    set cas  [lindex $cascode $i]
    lassign [finger $sink $xn($i) $mirror_y] strap low high gate g1 g2
    vline metal1 $strap $ptap_y $low
    lassign [finger $cas $xn($i) $cascode_y] - clow chigh cgate cg1 cg2
    vline metal1 $strap $high $clow
    if {$sink eq "xref"} {
        diode $strap $high $gate $g1 $g2
        diode $strap $chigh $cgate $cg1 $cg2
    }
    set top($i) $chigh
    set pin($i) [list $gate $cgate]
}
hline metal1 $mirror_y  [expr {[lindex $pin(1) 0] - 0.08}] [expr {[lindex $pin(6) 0] + 0.08}] 0.13
hline metal1 $cascode_y [expr {[lindex $pin(1) 1] - 0.08}] [expr {[lindex $pin(6) 1] + 0.08}] 0.13

# the two fingers of xfollow_b share vcm_sink
foreach i {1 6} {via metal1 metal2 [expr {$xn($i) - 0.095}] $join_y}
hline metal2 $join_y [expr {$xn(1) - 0.25}] [expr {$xn(6) + 0.06}] 0.15

# cascode drains to the buses
foreach {i y} [list 1 $vcm_y 6 $vcm_y 3 $vbpc_y 4 $vbp_y] {
    set x [expr {$xn($i) - 0.095}]
    vline metal1 $x $top($i) $y
    via metal1 metal2 $x $y
}

# xbt beside the mirror, its drain up to VBT
lassign [finger xbt $xn(8) $mirror_y] strap low high gate g1 g2
vline metal1 $strap $ptap_y $low
diode $strap $high $gate $g1 $g2
vline metal1 $strap $high $vbt_y
via metal1 metal2 $strap $vbt_y
set xbt_x $strap

# ---------------------------------------------------------------------------
# PMOS cascodes and mirror
# ---------------------------------------------------------------------------
# The mirror on VBP is xbt_p, xbp and xshift_b between dummies, the
# cascodes on VBPC lie below in the same columns. In the third column
# xshift_b feeds the shift device and xbpc_d is fed by xbpc_x, so the
# column is cut between the rows.
set mirror  {- xbt_p xbp xshift_b -}
set cascode {- xbt_c xbp_c xbpc_d -}
set shift_y [expr {$pcas_y + [reach xbp_c] + 0.5}]

foreach i {0 4} {
    lassign [dummy xbp $xp($i) $pmir_y] strap low high
    lassign [dummy xbp_c $xp($i) $pcas_y] - - chigh
    vline metal1 $strap $chigh $low
    vline metal1 $strap $high $ntap_y
}
for {set i 1} {$i < 4} {incr i} {
    lassign [finger [lindex $mirror $i] $xp($i) $pmir_y] strap low high gate
    lassign [finger [lindex $cascode $i] $xp($i) $pcas_y] - clow chigh cgate cg1 cg2
    vline metal1 $strap $high $ntap_y
    if {$i < 3} {
        vline metal1 $strap $chigh $low
    } else {
        diode $strap $clow $cgate $cg1 $cg2
        vline metal1 $strap $shift_y $low
        via metal1 metal2 $strap $shift_y
    }
    set pin($i) [list $gate $cgate]
    set bottom($i) $clow
    set column($i) $strap
}
hline metal1 $pmir_y [expr {[lindex $pin(1) 0] - 0.08}] [expr {[lindex $pin(3) 0] + 0.08}] 0.13
hline metal1 $pcas_y [expr {[lindex $pin(1) 1] - 0.08}] [expr {[lindex $pin(3) 1] + 0.08}] 0.13
hline metal2 $shift_y [expr {$column(3) - 0.15}] [expr {$riser_x + 0.13}] 0.15

# cascode drains to the buses
foreach {i y} [list 1 $vbt_y 2 $vbp_y 3 $vbpc_y] {
    vline metal1 $column($i) $y $bottom($i)
    via metal1 metal2 $column($i) $y
}

# VBP up to the mirror gates
set vbp_x [expr {$xp(1) + 3.6}]
vline metal2 $vbp_x $vbp_y $pmir_y
via metal1 metal2 $vbp_x $pmir_y default

# ---------------------------------------------------------------------------
# xbpc_x
# ---------------------------------------------------------------------------
# Drawn flipped over the well tie, its gate contact down, the source at
# the left end and bpc_mid at the right end down on Metal3 to xbpc_d.
lassign [unit xbpc_x] cell reach c1 c2 g1 g2
set wide_x $xp(2)
place $cell $wide_x $wide_y v
set gate_y [expr {$wide_y - ($g1 + $g2)/2}]
set source_x [expr {$wide_x - $reach}]
set drain_x  [expr {$wide_x + $reach}]
vline metal1 $source_x $ntap_y $wide_y
set vbpc_x [expr {$xp(2) + 3.6}]
vline metal2 $vbpc_x $pcas_y $gate_y
via metal1 metal2 $vbpc_x $pcas_y default
via metal1 metal2 $vbpc_x $gate_y default

via metal1 metal3 $drain_x $wide_y
hline metal3 $wide_y [expr {$column(3) - 0.1}] $drain_x 0.1
set bpc_y [expr {$bottom(3) + 2*[lindex [unit xbpc_d] 1]}]
vline metal3 $column(3) $bpc_y [expr {$wide_y + 0.1}] 0.1
via metal1 metal3 $column(3) $bpc_y

# ---------------------------------------------------------------------------
# Channel buses
# ---------------------------------------------------------------------------
hline metal2 $vcm_y  [expr {$xn(1) - 0.25}] $vcm_x 0.15
hline metal2 $vbt_y  [expr {$column(1) - 0.15}] [expr {$xbt_x + 0.15}] 0.15
hline metal2 $vbpc_y [expr {$xn(3) - 0.25}] [expr {$column(3) + 0.15}] 0.15
hline metal2 $vbp_y  [expr {$xn(4) - 0.25}] [expr {$column(2) + 0.15}] 0.15

# ---------------------------------------------------------------------------
# Divider, shift and follower
# ---------------------------------------------------------------------------
# Each divider PMOS has its own well with a tie on its left joined to its
# source at the top. Its drain leaves at the bottom and climbs to the next
# source to the right. The kit's GDS reader takes a tapped well narrower
# than 2.28 um for a pnpMPA, so every well here is 2.7 um wide.
set well 6.0
foreach k {5 4 3 2 1} {
    set x [expr {3.0 + (5 - $k)*$well}]
    lassign [finger xdiv_$k $x $div_y] strap low high gate g1 g2
    set tie [expr {$x - 1.1}]
    rect nwell [expr {$tie - 0.6}] [expr {$div_y - [reach xdiv_$k]}] [expr {$x + 1.0}] [expr {$div_y + [reach xdiv_$k]}]
    rect ntap  [expr {$tie - 0.2}] [expr {$div_y - 2.0}] [expr {$tie + 0.2}] [expr {$div_y + 2.0}]
    rect ntapc [expr {$tie - 0.1}] [expr {$div_y - 1.9}] [expr {$tie + 0.1}] [expr {$div_y + 1.9}]
    vline metal1 $tie [expr {$div_y - 1.95}] [expr {$high + 0.13}] 0.15
    hline metal1 $high $tie $strap 0.13
    diode $strap $low $gate $g1 $g2
    set climb [expr {$x + 2.65}]
    if {$k > 1} {
        hline metal1 $low $strap [expr {$climb + 0.13}] 0.13
        vline metal1 $climb [expr {$low - 0.13}] [expr {$high + 0.13}]
        hline metal1 $high [expr {$climb - 0.13}] [expr {$x + $well - 1.1}] 0.13
        tag fifth[expr {$k - 1}] metal1 $climb $div_y
    } else {
        hline metal1 $low $strap [expr {$climb + 0.13}] 0.13
        vline metal1 $climb [expr {$low - 0.13}] $ptop_y
    }
    if {$k == 5} {
        vline metal1 $tie $ntap_y $div_y 0.15
    }
    if {$k == 3} {set fifth2_x $climb}
}

# xshift in its own well, source and well on shift at the bottom
lassign [finger xshift $shift_x $div_y] strap low high gate g1 g2
set tie [expr {$shift_x - 1.0}]
rect nwell [expr {$tie - 0.6}] [expr {$div_y - [reach xshift]}] [expr {$shift_x + 1.1}] [expr {$div_y + [reach xshift]}]
rect ntap  [expr {$tie - 0.2}] [expr {$div_y - 1.5}] [expr {$tie + 0.2}] [expr {$div_y + 1.5}]
rect ntapc [expr {$tie - 0.1}] [expr {$div_y - 1.4}] [expr {$tie + 0.1}] [expr {$div_y + 1.4}]
set riser_y [expr {$div_y - 2.0}]
vline metal1 $tie $riser_y [expr {$div_y + 1.45}] 0.15
hline metal1 $low $tie $strap 0.13
vline metal1 $strap $high $ptop_y
gate $gate $g1 $g2
set fifth2_y [expr {$div_y + 0.35}]
via metal1 metal2 $fifth2_x $fifth2_y
via metal1 metal2 $gate $fifth2_y
hline metal2 $fifth2_y [expr {$fifth2_x - 0.15}] [expr {$gate + 0.15}] 0.15

# shift from xshift_b up the right side to the xshift tie and the follower
# gate, below the fifth2 line
vline metal2 $riser_x $shift_y $riser_y
via metal1 metal2 $tie $riser_y
lassign [finger xfollow $follow_x $div_y] strap low high gate g1 g2
gate $gate $g1 $g2
via metal1 metal2 $gate $div_y
hline metal2 $riser_y [expr {$riser_x - 0.13}] [expr {$gate + 0.13}] 0.15
vline metal2 $gate $riser_y $div_y
vline metal1 $strap $ntap_y $low
via metal1 metal3 $strap $high
hline metal3 $high $strap [expr {$vcm_x + 0.1}] 0.1
vline metal3 $vcm_x $vcm_y [expr {$high + 0.1}] 0.1

# ---------------------------------------------------------------------------
# Decoupling capacitor
# ---------------------------------------------------------------------------
# The generator stops at 30 um, so its bound is raised to draw the
# schematic's single square. TopMetal1 takes VCM from the bus to the top
# plate and a Metal5 tab takes the bottom plate to the substrate tie.
lassign $size(xdecap) - w l
set decap [generated decap cap_cmim w $w l $l wmax $w lmax $l]
set half [expr {$w/2 + 0.6}]
place $decap [expr {$cap_x + $half}] [expr {$ptap_y + 1.0 + $half}]
via metal2 metal6 $vcm_x $vcm_y
rect metal6 [expr {$vcm_x - 0.82}] [expr {$vcm_y - 0.82}] [expr {$cap_x + 2.0}] [expr {$vcm_y + 0.82}]
rect metal5 [expr {$cap_x + 0.2}] [expr {$ptap_y - 0.3}] [expr {$cap_x + 1.2}] [expr {$ptap_y + 1.3}]
via metal1 metal5 [expr {$cap_x + 0.7}] $ptap_y

# ---------------------------------------------------------------------------
# Wells and ties
# ---------------------------------------------------------------------------
rect nwell [expr {$xp(0) - 3.605}] $well_y $edge_x $top_y
rect ntap  [expr {$xp(0) - 3.2}] [expr {$ntap_y - 0.2}] [expr {$edge_x - 0.4}] [expr {$ntap_y + 0.2}]
rect ntapc [expr {$xp(0) - 3.1}] [expr {$ntap_y - 0.1}] [expr {$edge_x - 0.5}] [expr {$ntap_y + 0.1}]
hline metal1 $ntap_y [expr {$xp(0) - 3.15}] [expr {$edge_x - 0.45}] 0.15

foreach {y x2} [list $ptap_y [expr {$cap_x + 0.9}] $ptop_y [expr {$follow_x + 1.5}]] {
    rect ptap  [expr {$spine_x - 0.3}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ptapc [expr {$spine_x - 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    hline metal1 $y [expr {$spine_x - 0.25}] [expr {$x2 - 0.05}] 0.15
    via metal1 metal3 $spine_x $y
}
vline metal3 $spine_x $ptap_y $ptop_y 0.1

# ---------------------------------------------------------------------------
# Ports and inner nets
# ---------------------------------------------------------------------------
foreach {net layer x y} [list \
    IBIAS     metal1 $xn(3) $cascode_y \
    VBN       metal1 $xn(3) $mirror_y \
    VBP       metal2 $xn(4) $vbp_y \
    VBPC      metal2 $xn(3) $vbpc_y \
    VBT       metal2 $xbt_x $vbt_y \
    VCM       metal2 $xn(1) $vcm_y \
    VDD       metal1 $xp(0) $ntap_y \
    VSS       metal1 $xn(0) $ptap_y \
    vcm_sink  metal2 $xn(3) $join_y \
    bpc_sink  metal1 [expr {$xn(3) - 0.095}] $join_y \
    bp_sink   metal1 [expr {$xn(4) - 0.095}] $join_y \
    bt_src    metal1 $column(1) $shift_y \
    bp_mid    metal1 $column(2) $shift_y \
    bpc_mid   metal3 $column(3) [expr {$pmir_y - 2.0}] \
    shift     metal2 $riser_x [expr {$pmir_y - 2.0}]] {
    tag $net $layer $x $y
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
finish bias
