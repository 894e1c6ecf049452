# ---------------------------------------------------------------------------
# network.tcl   Magic layout of the CDS input and feedback network
# ---------------------------------------------------------------------------
# Run from build/layout. Coordinates are in um with the array centre at the
# origin; the XN side is drawn above y = 0 and the XP side mirrored below.
# Device sizes are read from the schematic, so the layout follows it.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/include/drawing.tcl

# ---------------------------------------------------------------------------
# Sizes from the schematic
# ---------------------------------------------------------------------------
read_sizes $root/spice/network.sp

set unit    $size(xcfn)             ;# Cu, square
set cbo     $size(xcbon)            ;# C_bo, square

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
set pitch   [expr {$unit + 3.0}]    ;# capacitor pitch
set plate   [expr {$unit/2 + 0.6}]  ;# half side of a bottom plate
set top     [expr {$unit/2 - 0.2}]  ;# half side of a top plate
set sides   {N P P N P N N P}       ;# Cs of columns 1 to 8
set middle  {G G G F F G G G}       ;# centre row: Cf2 or Cf

# centre band tracks, y on the XN side
array set track {A 4.0  OUT 3.0  G 2.0  F 1.0  VCM 0.0}

# rows, y on the XN side
set xbus      2.5                   ;# TopMetal2 summing-node line
set reset_y   8.0                   ;# S_R and D_R contacts
set well_y   10.8                   ;# S_R and D_R well tap
set nrow_y    8.6                   ;# transmission-gate NMOS contacts
set zone_y   10.1                   ;# straps between the rows
set prow_y   11.6                   ;# PMOS contacts
set ntap_y   16.1
set clock_y  {P1D 5.2  P2 5.8  GO 6.4  GV 7.0  P1B 9.4  P1 10.0  P1DB 13.4  P2B 14.0  GOB 14.6  GVB 15.2}
set drx      67.5                   ;# D_R

# port order of the schematic
set ports {INP INN XP XN OUTP OUTN VCM GO GOB GV GVB P1 P1B P1D P1DB P2 P2B VDD VSS}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
proc cap {side x y} {
    place [generated cap-$side cap_cmim w $side l $side] $x $y
}

# gate contact at (x, y) down or up to its clock line
proc clock {x y net s} {
    global clock_y gates
    set line [expr {$s*[dict get $clock_y $net]}]
    rect metal1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $line
    via metal1 metal2 $x $line
    lappend gates($net) $x
}

proc shape {instance} {
    schematic_mos $instance network
}
proc reach {instance} {
    expr {[lindex [shape $instance] 1] + 0.15}
}

# Places a schematic MOS with its contacts centred on y and its gate contact
# above (s = 1) or below (s = -1). Returns the x of its two contacts, the y
# of its gate contact and its gate net.
proc mos {instance x y s} {
    global size
    lassign [shape $instance] cell reach contact gatey
    place $cell $x [expr {$y - $s*$contact}] [expr {$s > 0 ? 0 : "v"}]
    return [list [expr {$x - $reach}] [expr {$x + $reach}] [expr {$y + $s*($gatey - $contact)}] [lindex $size($instance) 3]]
}

file delete -force network.mag network.gds
load network

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# Ten columns by thirteen rows, the outer ring dummies. Both Cs have their
# centroid at the centre, and the centre row holds Cf and Cf2, the XN
# side's units mirrored onto the XP side's.
proc cx {i} { global pitch; expr {($i - 4.5)*$pitch} }
proc cy {j} { global pitch; expr {($j - 6)*$pitch} }

for {set i 0} {$i <= 9} {incr i} {
    for {set j 0} {$j <= 12} {incr j} {
        cap $unit [cx $i] [cy $j]
    }
}

# dummy ring, both plates on VSS
foreach {layer half} [list metal5 $plate metal6 $top] {
    set o [expr {[cx 9] + $half}]
    set n [expr {[cx 9] - $half}]
    set t [expr {[cy 12] + $half}]
    set b [expr {[cy 12] - $half}]
    rect $layer -$o  $b   $o   $t
    rect $layer -$o -$t   $o  -$b
    rect $layer -$o -$t  -$n   $t
    rect $layer  $n -$t   $o   $t
}
set tie [expr {[cx 9] + $top - 0.8}]
foreach s {1 -1} {
    via metal1 metal6 $tie [expr {$s*$pitch/2}]
}

# active columns: X on TopMetal1 over the column, A on Metal5 under it
for {set i 1} {$i <= 8} {incr i} {
    set x [cx $i]
    set s [expr {[lindex $sides $i-1] eq "N" ? 1 : -1}]
    for {set j 1} {$j < 11} {incr j} {
        set y1 [cy $j]
        set y2 [cy [expr {$j + 1}]]
        rect metal6 [expr {$x - 1}] [expr {$y1 + $top}] [expr {$x + 1}] [expr {$y2 - $top}]
        if {$j != 5 && $j != 6} {
            rect metal5 [expr {$x - 1}] [expr {$y1 + $plate}] [expr {$x + 1}] [expr {$y2 - $plate}]
        }
    }

    # the centre unit splits the A strip: its halves meet on Metal4
    foreach t {1 -1} {
        set edge [expr {$t*($pitch - $plate)}]
        rect metal5 [expr {$x - 0.4}] $edge [expr {$x + 0.4}] [expr {$edge - $t*0.75}]
        via metal4 metal5 $x [expr {$t*7.0}]
    }
    rect metal4 [expr {$x - 0.3}] -7.0 [expr {$x + 0.3}] 7.0
    via metal2 metal4 $x [expr {$s*$track(A)}]

    # centre unit: Cf or Cf2 bottom plate out through a tab on its left
    set y [expr {$s*$track([lindex $middle $i-1])}]
    rect metal5 [expr {$x - $plate - 0.75}] [expr {$y - 0.3}] [expr {$x - $plate}] [expr {$y + 0.3}]
    via metal2 metal5 [expr {$x - 6.0}] $y

    # summing node up to its TopMetal2 line
    via metal6 metal7 $x [expr {$s*$xbus}]
}

# ---------------------------------------------------------------------------
# Reset switch S_R and dummy D_R
# ---------------------------------------------------------------------------
# Both are PMOS. The X contacts of D_R and S_R are joined by a bar under
# them, and the P1 and P1B lines run above, behind a VSS line on Metal2.
# Each side's pair sits in its own n-well, tapped to VDD in a row above
# the clock lines. Magic writes nBuLay over a tapped well, so the
# substrate ties on either side stand 0.5 um clear of it (NBL.f).
set srx    [expr {$drx + [reach xdrn] + 0.8 + [reach xsrn]}]
set xtap   [expr {$drx - [reach xdrn] - 1.05}]
foreach {s dummy switch} {1 xdrn xsrn -1 xdrp xsrp} {
    set y      [expr {$s*$reset_y}]
    set bar    [expr {$s*($reset_y - 1.0)}]
    set dr     [mos $dummy  $drx $y $s]
    set sr     [mos $switch $srx $y $s]
    set xvia   [expr {([lindex $dr 1] + [lindex $sr 0])/2}]
    set xout   [lindex $sr 1]

    rect metal1 [expr {[lindex $dr 0] - 0.13}] [expr {$bar - 0.1}] [expr {[lindex $sr 0] + 0.13}] [expr {$bar + 0.1}]
    foreach x [list [lindex $dr 0] [lindex $dr 1] [lindex $sr 0]] {
        rect metal1 [expr {$x - 0.13}] $bar [expr {$x + 0.13}] $y
    }
    via metal1 metal7 $xvia $bar
    rect metal7 [expr {$xvia - 1}] [expr {$s*$xbus}] [expr {$xvia + 1}] $bar

    via metal1 metal3 $xout [expr {$y - $s*0.3}]
    rect metal1 [expr {$xout - 0.13}] [expr {$y - $s*0.6}] [expr {$xout + 0.13}] $y
    rect metal3 [expr {$xout - 0.15}] $y [expr {$xout + 0.15}] [expr {$s*$track(OUT)}]
    via metal2 metal3 $xout [expr {$s*$track(OUT)}]

    foreach device [list $dr $sr] {
        lassign $device left right yg net
        clock [expr {($left + $right)/2}] $yg $net $s
    }
    set yv [expr {$s*8.6}]
    rect metal2 $xtap [expr {$yv - 0.1}] [expr {$xout - 0.6}] [expr {$yv + 0.1}]
    via metal1 metal2 $xtap $yv

    # n-well and its tap
    set left  [expr {$drx - [reach $dummy] - 0.31}]
    set right [expr {$srx + [reach $switch] + 0.31}]
    set low   [expr {$s*($reset_y - [lindex $size($switch) 1]/2 - 0.31)}]
    set ytap  [expr {$s*$well_y}]
    rect nwell  $left $low $right [expr {$ytap + $s*0.6}]
    rect ntap   [expr {$left + 0.31}] [expr {$ytap - 0.2}] [expr {$right - 0.31}] [expr {$ytap + 0.2}]
    rect ntapc  [expr {$left + 0.41}] [expr {$ytap - 0.1}] [expr {$right - 0.41}] [expr {$ytap + 0.1}]
    rect metal1 [expr {$left + 0.36}] [expr {$ytap - 0.15}] [expr {$right - 0.36}] [expr {$ytap + 0.15}]
    set well_via [expr {$right - 0.8}]
    via metal1 metal2 $well_via $ytap
}
set shield [expr {$xout + 1.25}]
foreach s {1 -1} {
    rect metal1 $tie [expr {$s*$pitch/2 - 0.15}] $xtap [expr {$s*$pitch/2 + 0.15}]
}

# TopMetal2 summing-node lines over the dummies and the band
foreach s {1 -1} {
    rect metal7 [expr {[cx 1] - 1}] [expr {$s*$xbus - 1}] [expr {$xvia + 1}] [expr {$s*$xbus + 1}]
}

# ---------------------------------------------------------------------------
# Transmission gates
# ---------------------------------------------------------------------------
# Each gate is an NMOS under its PMOS, neighbours sharing a contact strap
# between the rows. S_S has both halves on the XN side.
set slots {
    S_I   {xsin   xsip}    {xsinn  xsinp}
    S_S   {xssn   xssp}    {}
    S_Fv  {xsfvn1 xsfvp1}  {xsfvn2 xsfvp2}
    S_Fo  {xsfon1 xsfop1}  {xsfon2 xsfop2}
    S_Go  {xsgon1 xsgop1}  {xsgon2 xsgop2}
    S_Gv  {xsgvn1 xsgvp1}  {xsgvn2 xsgvp2}
}
set chain_start [expr {$shield + 2.5}]
set x $chain_start
set last 0
foreach {slot north south} $slots {
    set half [expr {max([reach [lindex $north 0]], [reach [lindex $north 1]])}]
    set x [expr {$x + $last + ($slot eq "S_Fv" ? 1.6 : 0.42) + $half}]
    set last $half
    foreach {s devices} [list 1 $north -1 $south] {
        if {$devices eq ""} continue
        foreach instance $devices row [list $nrow_y $prow_y] t {-1 1} {
            set device [mos $instance $x [expr {$s*$row}] [expr {$s*$t}]]
            lassign $device left right yg net
            lappend contacts($s,$slot,l) $left
            lappend contacts($s,$slot,r) $right
            clock $x $yg $net $s
        }
    }
}
set chain_end [expr {$x + $last}]

# contact straps: side, net, band track, contacts joined
set straps {
    1  INP   -    {S_I l}
    1  AP    A    {S_I r S_S l}
    1  AN    -A   {S_S r}
    1  VCM   VCM  {S_Fv l}
    1  FN    F    {S_Fv r S_Fo l}
    1  OUTP  OUT  {S_Fo r S_Go l}
    1  GN    G    {S_Go r S_Gv l}
    1  VCM   VCM  {S_Gv r}
    -1 INN   -    {S_I l}
    -1 AN    A    {S_I r}
    -1 VCM   =    {S_Fv l}
    -1 FP    F    {S_Fv r S_Fo l}
    -1 OUTN  OUT  {S_Fo r S_Go l}
    -1 GP    G    {S_Go r S_Gv l}
    -1 VCM   =    {S_Gv r}
}
foreach {s net to joined} $straps {
    set xs {}
    foreach {slot end} $joined { lappend xs {*}$contacts($s,$slot,$end) }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.13}]
    set x2 [expr {[lindex $xs end] + 0.13}]
    set xm [expr {($x1 + $x2)/2}]
    set yz [expr {$s*$zone_y}]
    rect metal1 $x1 [expr {$s*$nrow_y}] $x2 [expr {$s*$prow_y}]
    switch -- $to {
        -   { tag $net metal1 $xm $yz; continue }
        =   { via metal1 metal3 $xm $yz vertical; continue }
        -A  { set yt [expr {-$track(A)}] }
        VCM { set yt [expr {-$s*$zone_y}]; via metal2 metal3 $xm 0; lappend vcm $xm }
        default { set yt [expr {$s*$track($to)}] }
    }
    via metal1 metal3 $xm $yz vertical
    rect metal3 [expr {$xm - 0.15}] $yz [expr {$xm + 0.15}] $yt
    if {$to ne "VCM"} { via metal2 metal3 $xm $yt }
    if {![info exists reach_x($net)] || $xm > $reach_x($net)} { set reach_x($net) $xm }
}

# clock lines and the risers that join both sides
set riser [dict create P1B [expr {$shield + 1.0}] P1 [expr {$shield + 1.6}]]
set x [expr {$chain_end + 0.6}]
foreach net {P1D P2 GO GV P1DB P2B GOB GVB} {
    dict set riser $net [set x [expr {$x + 0.6}]]
}
set vddx [expr {$x + 0.6}]
dict for {net x} $riser {
    set y [dict get $clock_y $net]
    set x1 [expr {min([tcl::mathfunc::min {*}$gates($net)], $x) - 0.15}]
    foreach s {1 -1} {
        rect metal2 $x1 [expr {$s*$y - 0.15}] [expr {$x + 0.15}] [expr {$s*$y + 0.15}]
        via metal2 metal3 $x [expr {$s*$y}]
    }
    rect metal3 [expr {$x - 0.15}] -$y [expr {$x + 0.15}] $y
}

# ---------------------------------------------------------------------------
# Output balance capacitors C_bo
# ---------------------------------------------------------------------------
# Under each C_bo the output spreads into plates on Metal2 and Metal4,
# between VSS plates on Metal1, Metal3 and Metal5 (the bottom plate of
# C_bo). Part of the output load is then wiring, which does not follow the
# MIM corner, as most of the load on X does not. The output plates stop
# short of the VSS via at the far edge, and the VSS plates short of the
# output via stack on the band track.
set cbox        [expr {$vddx + 1.7 + $cbo/2 + 0.6}]
set cboy        [expr {$track(OUT) + 2.0 + $cbo/2 + 0.6}]
set edge_y      [expr {max($ntap_y + 1.3, $cboy + $cbo/2 + 2.6)}]
set sheet_left  [expr {$vddx + 1.0}]
set sheet_right [expr {$cbox + $cbo/2 + 0.6}]
foreach s {1 -1} {
    set y [expr {$s*$cboy}]
    cap $cbo $cbox $y
    via metal2 metal6 $cbox [expr {$s*$track(OUT)}]
    rect metal6 [expr {$cbox - 1}] [expr {$s*$track(OUT)}] [expr {$cbox + 1}] [expr {$y - $s*($cbo/2 - 0.6)}]

    set edge [expr {$y + $s*($cbo/2 + 0.6)}]
    rect metal5 [expr {$cbox - 0.4}] $edge [expr {$cbox + 0.4}] [expr {$edge + $s*0.8}]
    via metal1 metal5 $cbox [expr {$edge + $s*0.45}]
    rect metal1 [expr {$cbox - 0.15}] $edge [expr {$cbox + 0.15}] [expr {$s*$edge_y}]

    # output plates
    set inner [expr {$edge - $s*0.6}]
    rect metal2 $sheet_left [expr {$s*($track(OUT) - 0.15)}] $sheet_right $inner
    rect metal4 $sheet_left [expr {$s*($track(OUT) - 0.1)}] $sheet_right $inner

    # VSS plates
    set low   [expr {$s*($track(OUT) + 0.7)}]
    set outer [expr {$edge + $s*0.8}]
    rect metal1 $sheet_left [expr {$s*0.4}] $sheet_right $outer
    rect metal3 $sheet_left $low $sheet_right $outer
    rect metal5 $sheet_left $low $sheet_right $edge
}

# ---------------------------------------------------------------------------
# Centre band
# ---------------------------------------------------------------------------
# X leaves the array on TopMetal2, A, F and G on Metal2 under the dummies.
foreach {s a f g out} {1 AP FN GN OUTP -1 AN FP GP OUTN} {
    foreach {net x1 x2 y} [list \
        $a   [expr {[cx 1] - 0.65}] $reach_x($a)   $track(A) \
        $f   [expr {[cx 4] - 6.65}] $reach_x($f)   $track(F) \
        $g   [expr {[cx 1] - 6.65}] $reach_x($g)   $track(G) \
        $out [expr {$xout - 0.15}]  [expr {$cbox + 0.15}] $track(OUT)] {
        rect metal2 $x1 [expr {$s*$y - 0.15}] [expr {$x2 + 0.15}] [expr {$s*$y + 0.15}]
    }
    tag $a metal2 [cx 2] [expr {$s*$track(A)}]
    tag $f metal2 [cx 6] [expr {$s*$track(F)}]
    tag $g metal2 [cx 5] [expr {$s*$track(G)}]
}
rect metal2 [expr {[tcl::mathfunc::min {*}$vcm] - 0.15}] -0.15 [expr {[tcl::mathfunc::max {*}$vcm] + 0.15}] 0.15

# ---------------------------------------------------------------------------
# Supplies and substrate ties
# ---------------------------------------------------------------------------
foreach x [list $xtap $shield] {
    rect ptap  [expr {$x - 0.2}] [expr {-$edge_y - 0.2}] [expr {$x + 0.2}] [expr {$edge_y + 0.2}]
    rect ptapc [expr {$x - 0.1}] [expr {-$edge_y - 0.1}] [expr {$x + 0.1}] [expr {$edge_y + 0.1}]
    rect metal1 [expr {$x - 0.15}] [expr {-$edge_y - 0.15}] [expr {$x + 0.15}] [expr {$edge_y + 0.15}]
}
rect metal3 [expr {$shield - 0.15}] -$edge_y [expr {$shield + 0.15}] $edge_y
rect metal3 [expr {$vddx - 0.15}] -$ntap_y [expr {$vddx + 0.15}] $ntap_y
foreach s {1 -1} {
    set y [expr {$s*$edge_y}]
    rect ptap  [expr {$xtap - 0.2}] [expr {$y - 0.2}] [expr {$cbox + 0.3}] [expr {$y + 0.2}]
    rect ptapc [expr {$xtap - 0.1}] [expr {$y - 0.1}] [expr {$cbox + 0.2}] [expr {$y + 0.1}]
    rect metal1 [expr {$xtap - 0.15}] [expr {$y - 0.15}] [expr {$cbox + 0.25}] [expr {$y + 0.15}]
    foreach y2 {6.0 12.0} { via metal1 metal3 $shield [expr {$s*$y2}] }

    set y [expr {$s*$ntap_y}]
    rect nwell [expr {$chain_start - 0.2}] [expr {$s*($prow_y - 1.4)}] [expr {$vddx + 0.7}] [expr {$s*($ntap_y + 0.6)}]
    rect ntap  [expr {$chain_start + 0.1}] [expr {$y - 0.2}] [expr {$vddx + 0.3}] [expr {$y + 0.2}]
    rect ntapc [expr {$chain_start + 0.2}] [expr {$y - 0.1}] [expr {$vddx + 0.2}] [expr {$y + 0.1}]
    rect metal1 [expr {$chain_start + 0.15}] [expr {$y - 0.15}] [expr {$vddx + 0.25}] [expr {$y + 0.15}]
    via metal1 metal3 $vddx $y

    # S_R well tap over the VSS shield to this row
    set x [expr {$chain_start + 0.5}]
    rect metal2 [expr {$well_via - 0.15}] [expr {$s*$well_y}] [expr {$well_via + 0.15}] [expr {$y + $s*0.15}]
    rect metal2 [expr {$well_via - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via metal1 metal2 $x $y
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
foreach {net layer x y} [list \
    XP   metal7 [cx 1] [expr {-$xbus}] \
    XN   metal7 [cx 1] $xbus \
    OUTP metal2 $cbox $track(OUT) \
    OUTN metal2 $cbox [expr {-$track(OUT)}] \
    VCM  metal2 [lindex $vcm 0] 0 \
    VDD  metal3 $vddx 0 \
    VSS  metal3 $shield 0] {
    tag $net $layer $x $y
}
dict for {net x} $riser {
    tag $net metal3 $x 0
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
finish network
