# ---------------------------------------------------------------------------
# dalia.tcl   Magic layout of the Dalia top level
# ---------------------------------------------------------------------------
# Run from build/layout after the leaf cells. Coordinates are in um with the
# network at the origin, so y = 0 is the amplifier's axis: the XN side and
# OUTP above it, the XP side and OUTN below. The OTA and the CMFB sit on the
# axis right of the network's switch band, the clock generator below the
# band, the range latch above it and the bias below the OTA.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/include/drawing.tcl

set ports {INP INN OUTP OUTN VCM CLK EDGE RANGE IBIAS VDD VSS}
set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# origin, orientation (Magic's names)
set at(network)  {0      0      0}
set at(ota)      {124.6  0      90h}
set at(cmfb)     {226.3  0      90}
set at(clockgen) {122.0  -47.2  h}
set at(rangectl) {112.0  28.5   0}
set at(bias)     {124.86 -77.9  0}

# horizontal tracks (Metal5)
array set track {
    VSS_LOW  -20.5   VDD_LOW  -22.0
    P2       -24.5   P1D      -25.2   P1DB  -25.9   P2B  -26.6
    SHIELD   -27.3
    VCM      -28.0   VBN      -28.7   VBPC  -29.4   VBP  -30.1   VBT  -30.8
    VSS_HIGH  19.6   VDD_HIGH  21.0
    R_P1D     22.5   R_P2      23.2   R_GO   23.9   R_GV  24.6
    R_P1DB    25.3   R_GOB     26.0   R_GVB  26.7
}

# network risers (Metal3) and where their ends stop, below and above
array set riser {
    P1B  {72.92  -9.545  9.545}   P1   {73.52 -10.145 10.145}
    P1D  {104.46 -5.345  5.345}   P2   {105.06 -5.945  5.945}
    GO   {105.66 -6.545  6.545}   GV   {106.26 -7.145  7.145}
    P1DB {106.86 -13.545 13.545}  P2B  {107.46 -14.145 14.145}
    GOB  {108.06 -14.745 14.745}  GVB  {108.66 -15.345 15.345}
    VDD  {109.26 -16.245 16.245}  VSS  {71.92  -18.2   18.2}
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
# straight wire of width w between two points on one axis
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    if {$x1 == $x2} {
        vline $layer $x1 $y1 $y2 [expr {$w/2}]
    } else {
        hline $layer $y1 $x1 $x2 [expr {$w/2}]
    }
}
proc pad {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from one metal up to another; the inner metals get a pad of
# their minimum area
proc stack {from to x y {orient inverse}} {
    global metals
    set first [lsearch $metals $from]
    set last  [lsearch $metals $to]
    for {set k $first} {$k < $last} {incr k} {
        set layer [lindex $metals $k]
        via $layer [lindex $metals [expr {$k + 1}]] $x $y $orient
        if {$k > $first && $k < 4} {pad $layer $x $y}
    }
}

# leaf point in top-level coordinates
proc at {cell x y} {
    global at
    lassign $at($cell) ox oy orient
    switch $orient {
        0   {list [expr {$ox + $x}] [expr {$oy + $y}]}
        h   {list [expr {$ox - $x}] [expr {$oy + $y}]}
        90  {list [expr {$ox + $y}] [expr {$oy - $x}]}
        90h {list [expr {$ox - $y}] [expr {$oy - $x}]}
    }
}

# Metal4 riser from a Metal5 track to a point, with the Via4 at the track
proc drop {net x y} {
    global track
    set t $track($net)
    via metal4 metal5 $x $t
    wire metal4 $x $t $x $y
}

file delete -force dalia.mag dalia.gds dalia.lef
load dalia

foreach cell {network ota cmfb clockgen rangectl bias} {
    lassign $at($cell) x y orient
    place $cell $x $y $orient
}

# ---------------------------------------------------------------------------
# Summing nodes
# ---------------------------------------------------------------------------
# XP and XN leave the network on TopMetal2, mirrored about the axis, over a
# grounded TopMetal1 shield that covers the phase risers of the switch band.
# They drop to Metal4 past the band's C_bo and reach the OTA's gate lines.
set xdrop 124.4
foreach {net s} {XP -1 XN 1} {
    rect metal7 69.74 [expr {$s*1.5}] [expr {$xdrop + 1.0}] [expr {$s*3.5}]
    stack metal4 metal7 $xdrop [expr {$s*2.5}]
    tag $net metal7 100.0 [expr {$s*2.5}]
}
rect metal6 71.4 -4.0 109.9 4.0
foreach y {-3.0 3.0} {
    via metal5 metal6 72.6 $y
    wire metal5 71.77 $y 72.75 $y
    stack metal3 metal5 [lindex $riser(VSS) 0] $y
}

lassign [at ota 0 -16.9] xinp
lassign [at ota 0 -17.5] xinn
wire metal4 $xdrop -2.5 [expr {$xinp + 0.15}] -2.5
wire metal4 $xinp -2.5 $xinp -1.0
stack metal2 metal4 $xinp -1.0 normal
wire metal4 $xdrop 2.5 [expr {$xinn + 0.15}] 2.5
stack metal2 metal4 $xinn 2.5 normal

# ---------------------------------------------------------------------------
# Outputs and CMC
# ---------------------------------------------------------------------------
# The outputs leave the network's output sheet on Metal3, cross the OTA
# over its output lines and turn down to the CMFB's sense pads on Metal4.
lassign [at cmfb 0 -5.4] xsense
foreach {net s} {OUTP 1 OUTN -1} {
    set y [expr {$s*15.58}]
    rect metal2 122.0 [expr {$s*13.3}] 123.6 [expr {$s*13.9}]
    stack metal2 metal3 123.3 [expr {$s*13.6}]
    wire metal3 123.3 [expr {$s*13.6}] 123.3 $y
    wire metal3 123.15 $y 205.15 $y
    stack metal1 metal3 180.0 $y
    via metal3 metal4 205.0 $y
    wire metal4 205.0 $y 205.0 [expr {$s*5.725}]
    wire metal4 204.85 [expr {$s*5.725}] $xsense [expr {$s*5.725}]
    stack metal1 metal4 $xsense [expr {$s*5.725}]
    pad metal4 205.0 [expr {$s*10.0}] 0.5
    tag $net metal4 205.0 [expr {$s*10.0}] 0.5
}

lassign [at ota 0 -77.3] xcmc
stack metal2 metal4 $xcmc 0 normal
wire metal4 $xcmc 0 $xsense 0
stack metal1 metal4 $xsense 0
tag CMC metal4 210.0 0

# ---------------------------------------------------------------------------
# Bias lines
# ---------------------------------------------------------------------------
# Each leaves its port on Metal4, runs on its Metal5 track under the OTA and
# rises to its load on Metal4.
proc bias_line {net xs ys xl yl {load_orient normal}} {
    global track
    stack metal2 metal4 $xs $ys
    drop $net $xs $ys
    wire metal5 [expr {min($xs, $xl) - 0.15}] $track($net) [expr {max($xs, $xl) + 0.15}] $track($net)
    drop $net $xl $yl
    stack metal2 metal4 $xl $yl $load_orient
    tag $net metal5 [expr {($xs + $xl)/2}] $track($net)
}
lassign [at bias 12.0 15.66] xs ys
lassign [at ota 0 -3.5]      xl
bias_line VBP $xs $ys $xl -12.0
lassign [at bias 13.14 14.26] xs ys
lassign [at ota 0 -21.4]      xl
bias_line VBT $xs $ys $xl -4.0
lassign [at bias 25.14 14.96] xs ys
lassign [at ota 0 -68.5]      xl
bias_line VBPC $xs $ys $xl -12.0

# VBN from the bias's diode (Metal1) to the CMFB
# It passes under the OUTN line to the CMFB on Metal3.
lassign [at bias 5.575 5.14] xs ys
lassign [at cmfb 1.0 -12.9] xl yl
set xturn 210.5
stack metal1 metal4 $xs $ys
drop VBN $xs $ys
wire metal5 [expr {$xs - 0.15}] $track(VBN) [expr {$xturn + 0.15}] $track(VBN)
stack metal3 metal5 $xturn $track(VBN)
wire metal3 $xturn $track(VBN) $xturn $yl
wire metal3 [expr {$xturn - 0.15}] $yl [expr {$xl + 0.15}] $yl
stack metal2 metal3 $xl $yl normal
tag VBN metal5 180.0 $track(VBN)

# VCM from the bias to the network's centre line and to the CMFB
lassign [at bias 35.14 13.56] xs ys
lassign [at cmfb 11.0 -12.3] xc yc
stack metal2 metal4 $xs $ys
drop VCM $xs $ys
stack metal2 metal4 98.0 0
drop VCM 98.0 0
wire metal5 97.85 $track(VCM) [expr {$xc + 0.15}] $track(VCM)
drop VCM $xc $yc
stack metal2 metal4 $xc $yc normal
tag VCM metal5 200.0 $track(VCM) 0.15

# ---------------------------------------------------------------------------
# Phases
# ---------------------------------------------------------------------------
# The clock generator's outputs rise on Metal4 from its right-hand ends,
# which face left here. P1B and P1 go straight up to their risers; the
# others run east on their tracks to the risers and to the CMFB.
foreach {net xlocal ylocal} {
    P1B  49.08 3.3
    P1   47.8  5.82
    P1D  50.5  6.66
    P2   51.5  7.5
    P1DB 55.0  4.14
    P2B  57.0  4.56
} {
    lassign [at clockgen $xlocal $ylocal] x y
    set source($net) [list $x $y]
    stack metal2 metal4 $x $y
}
# P1 rises one track over, with a grounded Metal4 line between it and P1B,
# and turns onto its riser just below its end.
foreach net {P1B P1} {
    lassign $source($net) x y
    lassign $riser($net) xr low
    set turn [expr {$low - 0.45}]
    wire metal4 $x $y $x $turn
    wire metal4 [expr {min($x, $xr) - 0.15}] $turn [expr {max($x, $xr) + 0.15}] $turn
    wire metal4 $xr $turn $xr [expr {$low + 0.25}]
    via metal3 metal4 $xr [expr {$low + 0.25}]
    tag $net metal4 $x -20.0
}
set shield_x 73.56
wire metal4 $shield_x -44.2 $shield_x -11.2
via metal4 metal5 $shield_x $track(VSS_LOW)
foreach net {P1D P2 P1DB P2B} {
    lassign $source($net) x y
    lassign $riser($net) xr low
    drop $net $x $y
    drop $net $xr [expr {$low + 0.25}]
    via metal3 metal4 $xr [expr {$low + 0.25}]
    tag $net metal5 160.0 $track($net)
}

# to the CMFB: P1DB and P2B rise from their tracks; P1D and P2 run on
# Metal4 under the CMFB's edge and reach their lines through Metal2
# extensions clear of the CMFB's Metal3 shield
lassign [at cmfb 7.5 -9.4]  x1 y1
lassign [at cmfb 12.5 -10.0] x2 y2
foreach {net xl yl} [list P1DB $x1 $y1 P2B $x2 $y2] {
    lassign $source($net) x
    wire metal5 [expr {$x - 0.15}] $track($net) [expr {$xl + 0.15}] $track($net)
    drop $net $xl $yl
    stack metal2 metal4 $xl $yl normal
}
foreach {net ylocal reach} {P1D -2.8 21.4 P2 -3.4 20.5} {
    lassign $source($net) x
    lassign [at cmfb 10.0 $ylocal] xl ytop
    lassign [at cmfb $reach $ylocal] - yl
    set t $track($net)
    wire metal5 [expr {$x - 0.15}] $t 218.65 $t
    via metal4 metal5 218.5 $t
    wire metal4 218.35 $t [expr {$xl + 0.15}] $t
    wire metal4 $xl $t $xl $yl
    stack metal2 metal4 $xl $yl normal
    wire metal2 $xl $ytop $xl [expr {$yl - 0.2}]
}

# range latch: phases from the riser tops, the Cf2 gates back to theirs
foreach {net xlocal ylocal} {
    P1D  6.2  7.8
    P1DB 5.5  8.4
    P2   7.0  9.6
    GO   9.65 4.6
    GOB  8.6  12.0
    GV   13.85 5.8
    GVB  12.7 12.6
} {
    lassign [at rangectl $xlocal $ylocal] xl yl
    lassign $riser($net) xr - high
    set t $track(R_$net)
    via metal3 metal4 $xr [expr {$high - 0.25}]
    wire metal4 $xr [expr {$high - 0.25}] $xr $t
    via metal4 metal5 $xr $t
    wire metal5 [expr {$xr - 0.15}] $t [expr {$xl + 0.15}] $t
    via metal4 metal5 $xl $t
    wire metal4 $xl $t $xl $yl
    stack metal2 metal4 $xl $yl
    if {[string match G* $net]} {tag $net metal5 [expr {$xl - 2.0}] $t}
}

# Metal3 shields under the phases where they cross the network's output
# sheets, joined and tied to VSS
foreach {net} {P1D P2 P1DB P2B} {
    lassign $riser($net) x low
    rect metal3 [expr {$x - 0.15}] -16.35 [expr {$x + 0.15}] [expr {$low - 0.21}]
}
rect metal3 104.31 -16.6 107.61 -16.2
stack metal3 metal4 105.66 -16.4
drop VSS_LOW 105.66 -16.4
foreach {net} {P1D P2 GO GV P1DB GOB GVB} {
    lassign $riser($net) x - high
    rect metal3 [expr {$x - 0.15}] [expr {$high + 0.21}] [expr {$x + 0.15}] 16.35
}
rect metal3 104.31 16.2 108.81 16.6
stack metal3 metal4 107.46 16.4
drop VSS_HIGH 107.46 16.4
rect metal3 71.77 -15.9 74.45 -10.4

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------
# A grounded track between the phases and VCM and the bias lines, since
# P2B beside VCM kicked it by 8 mV through its 2.1 pF
wire metal5 97.5 $track(SHIELD) 214.5 $track(SHIELD)
foreach x {100.0 195.0} {
    via metal4 metal5 $x $track(SHIELD)
    drop VSS_LOW $x $track(SHIELD)
}

wire metal5 64.5  $track(VSS_LOW)  212.0 $track(VSS_LOW)  0.8
wire metal5 64.5  $track(VDD_LOW)  212.0 $track(VDD_LOW)  0.8
wire metal5 71.5  $track(VSS_HIGH) 218.8 $track(VSS_HIGH) 0.8
wire metal5 109.0 $track(VDD_HIGH) 216.0 $track(VDD_HIGH) 0.8

# network risers
lassign $riser(VSS) x low high
foreach {end net} [list $low VSS_LOW $high VSS_HIGH] {
    set y [expr {$end + ($end < 0 ? 0.25 : -0.25)}]
    via metal3 metal4 $x $y
    drop $net $x $y
}
lassign $riser(VDD) x low high
foreach {end net} [list $low VDD_LOW $high VDD_HIGH] {
    set y [expr {$end + ($end < 0 ? 0.25 : -0.25)}]
    via metal3 metal4 $x $y
    drop $net $x $y
}

# OTA rails
foreach {net y} {VSS_LOW 82.4 VSS_HIGH 82.4 VDD_LOW 0.0 VDD_HIGH 0.0} {
    set side [expr {[string match *LOW $net] ? 1 : -1}]
    set xlocal [expr {[string match VSS* $net] ? 21.58 : 21.0}]
    lassign [at ota [expr {$side*$xlocal}] -$y] x y
    stack metal1 metal4 $x $y normal
    pad metal4 $x $y
    drop $net $x $y
}

# CMFB: VDD straight up, VSS across to the end of the upper VSS track
lassign [at cmfb -8.0 -11.2] x y
stack metal1 metal4 $x $y
drop VDD_HIGH $x $y
lassign [at cmfb -22.0 -1.0] x y
stack metal1 metal4 $x $y
wire metal4 218.65 $y [expr {$x + 0.15}] $y
drop VSS_HIGH 218.8 $y

# clock generator, bias and range latch
foreach {cell xlocal ylocal net} {
    clockgen 29.335 1.002  VSS_LOW
    clockgen 5.065  10.018 VDD_LOW
    bias     1.245  7.636  VSS_LOW
    bias     33.735 28.222 VDD_LOW
} {
    lassign [at $cell $xlocal $ylocal] x y
    stack metal1 metal4 $x $y
    drop $net $x $y
}
foreach {ylocal x net} {0.0 110.6 VSS_HIGH 20.0 109.8 VDD_HIGH} {
    lassign [at rangectl -0.5 $ylocal] - y
    lassign [at rangectl 0.5 $ylocal] xedge
    wire metal1 [expr {$x - 0.2}] $y $xedge $y
    stack metal1 metal4 $x $y
    drop $net $x $y
}

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------
foreach {net y} {INP 10.1 INN -10.1} {
    stack metal1 metal5 74.99 $y normal
    pad metal5 74.99 $y 0.5
    tag $net metal5 74.99 $y 0.5
}

# CLK and EDGE run out of the clock generator's end on Metal2
lassign [at clockgen 0.6 3.72] - yclk
lassign [at clockgen 0.6 3.30] - yedge
wire metal2 121.5 $yclk 123.35 $yclk 0.2
wire metal2 123.2 $yclk 123.2 [expr {$yclk + 1.0}]
stack metal2 metal4 123.2 [expr {$yclk + 1.0}] normal
pad metal4 123.2 [expr {$yclk + 1.0}] 0.3
tag CLK metal4 123.2 [expr {$yclk + 1.0}] 0.3
wire metal2 121.5 $yedge 122.75 $yedge 0.2
wire metal2 122.6 $yedge 122.6 [expr {$yedge - 1.0}]
stack metal2 metal4 122.6 [expr {$yedge - 1.0}] normal
pad metal4 122.6 [expr {$yedge - 1.0}] 0.3
tag EDGE metal4 122.6 [expr {$yedge - 1.0}] 0.3

lassign [at rangectl 0.0 9.0] x y
stack metal2 metal4 $x $y
pad metal4 $x $y 0.3
tag RANGE metal4 $x $y 0.3

lassign [at bias 8.14 11.42] x y
stack metal1 metal4 $x $y
pad metal4 $x $y 0.3
tag IBIAS metal4 $x $y 0.3

tag VDD metal5 180.0 $track(VDD_HIGH) 0.4
tag VSS metal5 180.0 $track(VSS_HIGH) 0.4

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
lef write dalia -hide
finish dalia
