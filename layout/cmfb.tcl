# ---------------------------------------------------------------------------
# cmfb.tcl   Magic layout of the switched-capacitor CMFB
# ---------------------------------------------------------------------------
# Run from build/layout. Coordinates are in um with the centre line at
# x = 0: the OUTN half is drawn at x > 0 and the OUTP half mirrored onto
# x < 0. The capacitor array sits above y = 0 and the switch band below.
# Device sizes are read from the schematic, so the layout follows it.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/include/drawing.tcl

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------
read_sizes $root/spice/cmfb.sp

set unit    $size(xcap1)            ;# Cu, square

# port order of the schematic
set ports {OUTP OUTN CMC VCM VBN P1D P1DB P2 P2B VDD VSS}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
set pitch   [expr {$unit + 3.0}]    ;# capacitor pitch
set plate   [expr {$unit/2 + 0.6}]  ;# half side of a bottom plate
set top     [expr {$unit/2 - 0.2}]  ;# half side of a top plate
set array_y [expr {1.5*$pitch + $plate}]

# rows of the switch band
set ptap_y  -1.0
set bb_y    -1.9                    ;# Metal3 line joining the BB columns
set ba_y    -0.5                    ;# Metal4 jog of BA
set clock_y {P1D -2.8  P2 -3.4  P1DB -9.4  P2B -10.0}
set nrow_y  -4.8                    ;# NMOS contacts
set zone_y  -6.3                    ;# straps between the rows
set prow_y  -7.8                    ;# PMOS contacts
set ntap_y  -11.2
set vcm_y   -12.3
set vbn_y   -12.9

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
proc cx {i} { global pitch; expr {($i - 2.5)*$pitch} }
proc cy {j} { global pitch array_y; expr {$array_y + ($j - 1.5)*$pitch} }

proc shape {instance} {
    schematic_mos $instance cmfb
}
proc half {instance} {
    expr {[lindex [shape $instance] 1] + 0.15}
}

# Places a schematic MOS with its contacts centred on y and its gate contact
# above (s = 1) or below (s = -1), and takes its gate up or down to its
# clock line. Returns the x of its two contacts.
proc mos {instance x y s} {
    global size clock_y gates
    lassign [shape $instance] cell reach contact gatey
    place $cell $x [expr {$y - $s*$contact}] [expr {$s > 0 ? 0 : "v"}]
    set net [lindex $size($instance) 3]
    set line [dict get $clock_y $net]
    rect metal1 [expr {$x - 0.1}] [expr {$y + $s*($gatey - $contact)}] [expr {$x + 0.1}] $line
    via metal1 metal2 $x $line
    lappend gates($net) $x
    return [list [expr {$x - $reach}] [expr {$x + $reach}]]
}

# Metal1 strap over contacts, down from the NMOS row to y; returns its x
proc strap {xs y} {
    global nrow_y
    set xs [lsort -real $xs]
    rect metal1 [expr {[lindex $xs 0] - 0.13}] $nrow_y [expr {[lindex $xs end] + 0.13}] $y
    expr {([lindex $xs 0] + [lindex $xs end])/2}
}

file delete -force cmfb.mag cmfb.gds
load cmfb

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# Six columns by four rows, the outer ring dummies. Each sense capacitor is
# a column of two units: SBP, SAP, SAN and SBN from left to right, so pair A
# sits on both sides of the centre line and pair B outside it.
set cap [generated cap-$unit cap_cmim w $unit l $unit]
for {set i 0} {$i <= 5} {incr i} {
    for {set j 0} {$j <= 3} {incr j} {
        place $cap [cx $i] [cy $j]
    }
}

# dummy ring, both plates on VSS
foreach {layer reach} [list metal5 $plate metal6 $top] {
    set o [expr {[cx 5] + $reach}]
    rect $layer -$o [expr {[cy 0] - $reach}] $o [expr {[cy 0] + $reach}]
    rect $layer -$o [expr {[cy 3] - $reach}] $o [expr {[cy 3] + $reach}]
    rect $layer -$o [expr {[cy 0] - $reach}] [expr {-[cx 5] + $reach}] [expr {[cy 3] + $reach}]
    rect $layer [expr {[cx 5] - $reach}] [expr {[cy 0] - $reach}] $o [expr {[cy 3] + $reach}]
}
set tie [expr {([cx 4] + [cx 5])/2}]
foreach s {1 -1} {
    via metal1 metal6 [expr {$s*$tie}] [cy 0]
    rect metal1 [expr {$s*$tie - 0.15}] $ptap_y [expr {$s*$tie + 0.15}] [cy 0]
}

# active columns: plates joined across the row gap, top plates out on
# TopMetal2 from the lower unit
set gap_low  [expr {[cy 1] + $plate}]
set gap_high [expr {[cy 2] - $plate}]
for {set i 1} {$i <= 4} {incr i} {
    set x [cx $i]
    rect metal6 [expr {$x - 1}] [expr {[cy 1] + $top}] [expr {$x + 1}] [expr {[cy 2] - $top}]
    rect metal5 [expr {$x - 1}] $gap_low [expr {$x + 1}] $gap_high
    via metal6 metal7 $x [cy 1]
}

# BA: the two centre columns, out on Metal4 down the centre line
foreach j {1 2} {
    rect metal5 [expr {[cx 2] + $plate}] [expr {[cy $j] - 1}] [expr {[cx 3] - $plate}] [expr {[cy $j] + 1}]
}
via metal4 metal5 0 [cy 1]

# BB: the two outer columns, down on Metal4 to a Metal3 line under the array
foreach s {1 -1} {
    set x [expr {$s*[cx 4]}]
    via metal4 metal5 $x [expr {($gap_low + $gap_high)/2}]
    rect metal4 [expr {$x - 0.15}] $bb_y [expr {$x + 0.15}] [expr {($gap_low + $gap_high)/2}]
    via metal3 metal4 $x $bb_y
}
rect metal3 [expr {-[cx 4] - 0.15}] [expr {$bb_y - 0.15}] [expr {[cx 4] + 0.15}] [expr {$bb_y + 0.15}]

# ---------------------------------------------------------------------------
# Switch band
# ---------------------------------------------------------------------------
# Every switch is an NMOS in the upper row with its PMOS, if any, under it,
# the contacts of neighbours joined by one strap between the rows. The
# centre holds the bottom-plate switches, VBN xabvn BA xabn CMC xbbn BB
# xbbvn VBN, and each side the chain VCM xav SA xao OUT xbo SB xbv VCM.
# The long pair B output switches sit in the same place on both sides, so
# OUTP and OUTN see the same wiring.
set step [expr {[half xabn] + 0.42 + [half xabvn]}]
set inner [expr {0.21 + [half xabn]}]
set outer [expr {$inner + $step}]
set ba_cmc [mos xabn  -$inner $nrow_y 1]
set bb_cmc [mos xbbn   $inner $nrow_y 1]
set ba_vbn [mos xabvn -$outer $nrow_y 1]
set bb_vbn [mos xbbvn  $outer $nrow_y 1]
set cmc_x [strap [list [lindex $ba_cmc 1] [lindex $bb_cmc 0]] $zone_y]
set ba_x  [strap [list [lindex $ba_cmc 0] [lindex $ba_vbn 1]] $zone_y]
set bb_x  [strap [list [lindex $bb_cmc 1] [lindex $bb_vbn 0]] $zone_y]
set vbn_x [strap [list [lindex $bb_vbn 1]] $zone_y]
strap [list [lindex $ba_vbn 0]] $zone_y

# BA down the centre line and across to its strap on Metal4
rect metal4 -0.15 $ba_y 0.15 [cy 1]
rect metal4 [expr {$ba_x - 0.15}] [expr {$ba_y - 0.15}] 0.15 [expr {$ba_y + 0.15}]
rect metal4 [expr {$ba_x - 0.15}] $zone_y [expr {$ba_x + 0.15}] $ba_y
via metal1 metal4 $ba_x $zone_y vertical

# BB from its line down to its strap on Metal3
rect metal3 [expr {$bb_x - 0.15}] $zone_y [expr {$bb_x + 0.15}] $bb_y
via metal1 metal3 $bb_x $zone_y vertical

# VBN
foreach s {1 -1} {
    set x [expr {$s*$vbn_x}]
    via metal1 metal3 $x $zone_y vertical
    rect metal3 [expr {$x - 0.15}] $vbn_y [expr {$x + 0.15}] $zone_y
    via metal2 metal3 $x $vbn_y
}
rect metal2 [expr {-$vbn_x - 0.15}] [expr {$vbn_y - 0.15}] [expr {$vbn_x + 0.15}] [expr {$vbn_y + 0.15}]

# transmission-gate chains, from the centre outwards
set vcm_xs {}
foreach {s side} {1 n -1 p} {
    set chain_x [expr {$outer + [half xabvn] + 1.0}]
    set last 0
    foreach slot {av ao bo bv} {
        set span [expr {max([half x$slot${side}n], [half x$slot${side}p])}]
        if {$last > 0} { set chain_x [expr {$chain_x + $last + 0.42}] }
        set chain_x [expr {$chain_x + $span}]
        set last $span
        set lower [mos x$slot${side}n [expr {$s*$chain_x}] $nrow_y 1]
        set upper [mos x$slot${side}p [expr {$s*$chain_x}] $prow_y -1]
        foreach end {in out} k [expr {$s > 0 ? {0 1} : {1 0}}] {
            set ends($slot,$end) [list [lindex $lower $k] [lindex $upper $k]]
        }
    }
    set vcm_in  [strap $ends(av,in) $prow_y]
    set sense_a [strap [concat $ends(av,out) $ends(ao,in)] $prow_y]
    set out     [strap [concat $ends(ao,out) $ends(bo,in)] $prow_y]
    set sense_b [strap [concat $ends(bo,out) $ends(bv,in)] $prow_y]
    set vcm_out [strap $ends(bv,out) $prow_y]

    # VCM down to its line
    foreach x [list $vcm_in $vcm_out] {
        via metal1 metal3 $x $zone_y vertical
        rect metal3 [expr {$x - 0.15}] $vcm_y [expr {$x + 0.15}] $zone_y
        via metal2 metal3 $x $vcm_y
        lappend vcm_xs $x
    }

    # sense nodes up to their columns on TopMetal2
    foreach x [list $sense_a $sense_b] column [list [expr {$s*[cx 3]}] [expr {$s*[cx 4]}]] {
        via metal1 metal7 $x $zone_y vertical
        rect metal7 [expr {min($x, $column) - 1}] [expr {$zone_y - 1}] [expr {max($x, $column) + 1}] [expr {$zone_y + 1}]
        rect metal7 [expr {$column - 1}] $zone_y [expr {$column + 1}] [cy 1]
    }

    set label([string toupper OUT$side]) $out
    set label([string toupper SA$side])  $sense_a
    set label([string toupper SB$side])  $sense_b
    set edge_x [expr {$chain_x + $last}]
}
rect metal2 [expr {[tcl::mathfunc::min {*}$vcm_xs] - 0.15}] [expr {$vcm_y - 0.15}] \
    [expr {[tcl::mathfunc::max {*}$vcm_xs] + 0.15}] [expr {$vcm_y + 0.15}]

# clock lines
dict for {net y} $clock_y {
    set xs [lsort -real $gates($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# ---------------------------------------------------------------------------
# Well and ties
# ---------------------------------------------------------------------------
# One n-well under both PMOS rows with its tap along the bottom, and a
# substrate tie between the array and the band, which also takes the dummy
# ring.
set well_x [expr {$edge_x + 0.6}]
rect nwell  -$well_x [expr {$ntap_y - 0.6}] $well_x [expr {$prow_y + 1.4}]
rect ntap   [expr {-$well_x + 0.3}] [expr {$ntap_y - 0.2}] [expr {$well_x - 0.3}] [expr {$ntap_y + 0.2}]
rect ntapc  [expr {-$well_x + 0.4}] [expr {$ntap_y - 0.1}] [expr {$well_x - 0.4}] [expr {$ntap_y + 0.1}]
rect metal1 [expr {-$well_x + 0.35}] [expr {$ntap_y - 0.15}] [expr {$well_x - 0.35}] [expr {$ntap_y + 0.15}]

set tie_x [expr {$tie + 0.3}]
rect ptap   -$tie_x [expr {$ptap_y - 0.2}] $tie_x [expr {$ptap_y + 0.2}]
rect ptapc  [expr {-$tie_x + 0.1}] [expr {$ptap_y - 0.1}] [expr {$tie_x - 0.1}] [expr {$ptap_y + 0.1}]
rect metal1 [expr {-$tie_x + 0.05}] [expr {$ptap_y - 0.15}] [expr {$tie_x - 0.05}] [expr {$ptap_y + 0.15}]

# ---------------------------------------------------------------------------
# Ports and inner nets
# ---------------------------------------------------------------------------
set mark_y [expr {$zone_y + 0.9}]
foreach {net layer x y} [list \
    OUTP   metal1 $label(OUTP) $mark_y \
    OUTN   metal1 $label(OUTN) $mark_y \
    CMC    metal1 $cmc_x $mark_y \
    VCM    metal2 0 $vcm_y \
    VBN    metal2 0 $vbn_y \
    P1D    metal2 0 [dict get $clock_y P1D] \
    P1DB   metal2 0 [dict get $clock_y P1DB] \
    P2     metal2 0 [dict get $clock_y P2] \
    P2B    metal2 0 [dict get $clock_y P2B] \
    VDD    metal1 0 $ntap_y \
    VSS    metal1 0 $ptap_y \
    SAP    metal1 $label(SAP) $mark_y \
    SAN    metal1 $label(SAN) $mark_y \
    SBP    metal1 $label(SBP) $mark_y \
    SBN    metal1 $label(SBN) $mark_y \
    BA     metal1 $ba_x $mark_y \
    BB     metal1 $bb_x $mark_y] {
    tag $net $layer $x $y
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
finish cmfb
