# nostarve vco and core layout, drawn from the kit's device generators

set pitch 2.0

# Drawing helpers
proc shape {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {kind x y {size 0.3}} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $kind]
    set h [expr {$size / 2.0}]
    foreach layer $layers {
        shape $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    shape $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc terminal {name layer x1 y1 x2 y2 {port 1}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$port} {port make}
}

# Devices are placed by the center of their diffusion (or resistor body), so
# the offset that a one-sided gate contact brings stays out of the geometry.
proc generate {type args} {
    global center
    set def [magic::gencell_makecell sg13g2::$type {*}$args]
    if {![info exists center($def)]} {
        load $def -silent
        box values -100um -100um 100um 100um
        select clear
        select area [expr {$type eq "rppd" ? "ppolyres" : "pdiff,ndiff,pdiffc,ndiffc,pmos,nmos"}]
        lassign [select bbox] x1 y1 x2 y2
        set center($def) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        select clear
    }
    return $def
}

proc place {def x y} {
    global center
    lassign $center($def) dx dy
    getcell $def child ${dx}um ${dy}um parent ${x}um ${y}um
}

proc mos {type w l gate} {
    set top [expr {$gate eq "top"}]
    generate sg13_lv_$type w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 \
        topc $top botc [expr {!$top}]
}

# Rows of the vco, from the vss rail up
set vssrail {0 0.8}
set ptaprow {0.15 0.45}
set ymns 1.92
set vbnline {3.06 3.22}
set ymnw 4.295
set ynode 5.52
set nwbottom 5.52
set ympw 7.37
set ioffline {9.07 9.23}
set ymps 11.37
set vddrail {13.49 14.29}
set ntap {13.87 14.17}
set nwtop 14.45

# Load rows below the vss rail
set ylnmos -0.40
set ylpmos -1.65
set yljog -0.95
set lnwtop -0.92
set lvddrail {-2.80 -2.07}
set lntap {-2.60 -2.30}
set lnwbottom -2.85
set xload -0.35

# Device cells
set mps [mos pmos 4 1 bottom]
set mpw [mos pmos 2.5 0.13 bottom]
set mnw [mos nmos 1.25 0.13 top]
set mns [mos nmos 2 1 top]
set mnd [mos nmos 2 1 top]
set mpdummy [mos pmos 4 1 top]
set mndummy [mos nmos 2 1 bottom]
set mpl [mos pmos 0.6 0.13 top]
set mnl [mos nmos 0.3 0.13 bottom]
set min [mos nmos 1.5 3.5 bottom]
set rs [generate rppd w 1 l 7 nx 3 guard 0 bar 0 vias 0]

# Rails with their taps, from x1 to x2
proc vddrail {x1 x2 rail tap} {
    shape metal1 $x1 [lindex $rail 0] $x2 [lindex $rail 1]
    shape nsubdiff [expr {$x1 + 0.25}] [lindex $tap 0] [expr {$x2 - 0.25}] [lindex $tap 1]
    shape nsc [expr {$x1 + 0.32}] [expr {[lindex $tap 0] + 0.07}] \
        [expr {$x2 - 0.32}] [expr {[lindex $tap 1] - 0.07}]
}

proc vssrail {x1 x2 {metal {}}} {
    global vssrail ptaprow
    lassign [concat $metal $x1 $x2] m1 m2
    shape metal1 $m1 [lindex $vssrail 0] $m2 [lindex $vssrail 1]
    shape psubdiff $x1 [lindex $ptaprow 0] $x2 [lindex $ptaprow 1]
    shape psc [expr {$x1 + 0.09}] [expr {[lindex $ptaprow 0] + 0.07}] \
        [expr {$x2 - 0.09}] [expr {[lindex $ptaprow 1] - 0.07}]
}

# Source or drain strap from y1 to y2
proc column {x y1 y2} {
    shape metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Stage slice
load vcostage -silent
place $mps 0 $ymps
place $mpw 0 $ympw
place $mnw 0 $ymnw
place $mns 0 $ymns
shape nwell -1.0 $nwbottom 1.0 $nwtop
vddrail -1.0 1.0 $vddrail $ntap
vssrail -1.0 1.0
shape metal1 -1.0 [lindex $ioffline 0] 1.0 [lindex $ioffline 1]
shape metal1 -1.0 [lindex $vbnline 0] 1.0 [lindex $vbnline 1]
column 0.69 13.30 [lindex $vddrail 0]
column 0.69 [lindex $vssrail 1] 0.99

# sp and sn cross the bias lines on metal2
cut via1 -0.69 9.60
cut via1 -0.255 8.35
shape metal2 -0.79 8.20 -0.59 9.75
shape metal2 -0.79 8.20 -0.105 8.50
cut via1 -0.255 3.90
cut via1 -0.69 2.70
shape metal2 -0.79 2.55 -0.59 4.05
shape metal2 -0.79 3.75 -0.105 4.05

# Inverter gates and drains
shape metal1 -0.13 5.06 0.13 5.98
shape metal1 -0.75 5.44 0.13 5.60
cut via1 -0.6 $ynode 0.4
cut via1 0.255 6.35
cut via1 0.255 4.70
shape metal2 0.155 4.70 0.355 6.35

terminal in metal1 -0.75 5.37 -0.45 5.67
terminal out metal2 0.155 5.0 0.355 6.0
terminal vbp metal1 -1.0 [lindex $ioffline 0] 1.0 [lindex $ioffline 1]
terminal vbn metal1 -1.0 [lindex $vbnline 0] 1.0 [lindex $vbnline 1]
terminal vdd metal1 -1.0 [lindex $vddrail 0] 1.0 [lindex $vddrail 1]
terminal vss metal1 -1.0 [lindex $vssrail 0] 1.0 [lindex $vssrail 1]

# Node load
load vcoload -silent
place $mnl $xload $ylnmos
place $mpl $xload $ylpmos
shape nwell -1.1 $lnwbottom 1.1 $lnwtop
vddrail -1.0 1.0 $lvddrail $lntap
vssrail -1.0 1.0
column [expr {$xload + 0.255}] [lindex $lvddrail 1] -1.88
column [expr {$xload + 0.255}] -0.48 [lindex $vssrail 0]
shape poly [expr {$xload - 0.15}] -1.28 [expr {$xload + 0.15}] -0.62
shape metal1 [expr {$xload - 0.13}] -1.21 [expr {$xload + 0.13}] -0.69
shape metal1 [expr {$xload - 0.13}] -1.03 0.405 -0.87
cut via1 0.255 $yljog 0.4
cut via1 [expr {$xload - 0.255}] -0.36
cut via1 [expr {$xload - 0.255}] -1.65
shape metal2 [expr {$xload - 0.355}] -1.65 [expr {$xload - 0.155}] -0.36

terminal in metal1 0.105 -1.10 0.405 -0.80
terminal out metal2 [expr {$xload - 0.355}] -1.4 [expr {$xload - 0.155}] -0.6
terminal vdd metal1 -1.0 [lindex $lvddrail 0] 1.0 [lindex $lvddrail 1]
terminal vss metal1 -1.0 [lindex $vssrail 0] 1.0 [lindex $vssrail 1]

# Bias section, left of the first slice: mirror pair in the pmos row,
# diode in the nmos row, MIN and the degeneration resistor further left
set xmin -9.65
set ymin 9.5
set xrs -14.4
set yrs 5.7
set xdrain [expr {$xmin + 1.94}]
set xsource [expr {$xmin - 1.94}]
load vcobias -silent
place $mps -4.0 $ymps
place $mps -2.0 $ymps
place $mnd -2.0 $ymns
place $min $xmin $ymin
place $rs $xrs $yrs
shape nwell -7.15 $nwbottom -1.0 $nwtop
vddrail -7.0 -1.0 $vddrail $ntap
vssrail -9.1 -1.0 {-9.55 -1.0}
shape metal1 [expr {$xdrain - 0.13}] [lindex $ioffline 0] -1.0 [lindex $ioffline 1]
shape metal1 -5.0 [lindex $vbnline 0] -1.0 [lindex $vbnline 1]
foreach x {-4.0 -2.0} {
    column [expr {$x + 0.69}] 13.30 [lindex $vddrail 0]
}
column -1.31 [lindex $vssrail 1] 0.99

# MPD and MND are diodes, MPM drain feeds vbn on metal2
shape metal1 -4.82 [lindex $ioffline 0] -4.48 9.50
shape metal1 -2.82 2.80 -2.48 [lindex $vbnline 1]
cut via1 -2.69 9.60
cut via1 -2.69 3.14
shape metal2 -2.79 3.14 -2.59 9.60

# MIN drain on the ioff line, source up to the resistor
set ytop [expr {$yrs + 3.70}]
set ybottom [expr {$yrs - 3.86}]
column $xsource $ytop [expr {$ymin + 0.5}]
shape metal1 [expr {$xrs + 1.96}] $ytop [expr {$xsource + 0.13}] [expr {$ytop + 0.16}]
shape metal1 [expr {$xmin - 0.15}] 7.20 [expr {$xmin + 0.15}] 8.61

# Resistor segments in series, alternately joined at the bottom and top
foreach {left right y} [list 1 2 $ytop 2 3 $ybottom] {
    set x1 [expr {$xrs + ($left - 2) * 1.48 + 0.48}]
    shape metal1 $x1 $y [expr {$x1 + 0.52}] [expr {$y + 0.16}]
}
set xseg1 [expr {$xrs - 1.48}]
shape metal1 [expr {$xseg1 - 0.15}] -2.75 [expr {$xseg1 + 0.15}] $ybottom
shape metal1 [expr {$xseg1 - 0.15}] -2.75 -9.25 -2.45
shape metal1 -9.55 -2.75 -9.25 0.0

terminal vctrl metal1 [expr {$xmin - 0.15}] 7.20 [expr {$xmin + 0.15}] 7.50
terminal ioff metal1 -3.0 [lindex $ioffline 0] -1.0 [lindex $ioffline 1]
terminal vbn metal1 -3.0 [lindex $vbnline 0] -1.0 [lindex $vbnline 1]
terminal vdd metal1 -7.0 [lindex $vddrail 0] -1.0 [lindex $vddrail 1]
terminal vss metal1 -9.55 [lindex $vssrail 0] -1.0 [lindex $vssrail 1]

# Ring: bias, five slices with their loads, dummies at both row ends
load vco -silent
getcell vcobias child 0 0 parent 0 0
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$k * $pitch}]
    getcell vcostage child 0 0 parent ${x}um 0
    getcell vcoload child 0 0 parent ${x}um 0
}
set xend [expr {5 * $pitch}]
foreach x [list -6.0 $xend] {
    place $mpdummy $x $ymps
    column [expr {$x - 0.69}] 13.30 [lindex $vddrail 0]
    column [expr {$x + 0.69}] 13.30 [lindex $vddrail 0]
}
foreach x [list -4.0 $xend] {
    place $mndummy $x $ymns
    column [expr {$x - 0.69}] [lindex $vssrail 1] 0.99
    column [expr {$x + 0.69}] [lindex $vssrail 1] 0.99
}
shape nwell [expr {$xend - 1.0}] $nwbottom [expr {$xend + 1.15}] $nwtop
vddrail [expr {$xend - 1.0}] [expr {$xend + 1.0}] $vddrail $ntap
vssrail [expr {$xend - 1.0}] [expr {$xend + 1.0}] [list [expr {$xend - 1.0}] 11.65]
shape metal1 [expr {$xend + 1.0}] [lindex $vddrail 0] 11.2 [lindex $vddrail 1]
shape metal1 [expr {$xend - 1.0}] [lindex $lvddrail 0] 11.2 [lindex $lvddrail 1]
cut via1 11.05 -2.435
cut via1 11.05 13.89
shape metal2 10.9 -2.435 11.2 13.89

# Ring nodes: each output runs one pitch on metal2 to the next input and down
# on metal3 to its load. n5 returns to the first slice on metal4.
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$k * $pitch}]
    if {$k < 4} {
        shape metal2 [expr {$x + 0.155}] 5.40 [expr {$x + $pitch - 0.45}] 5.64
    }
    cut via2 [expr {$x + 0.255}] $ynode
    cut via2 [expr {$x + 0.255}] $yljog 0.4
    shape metal3 [expr {$x + 0.155}] $yljog [expr {$x + 0.355}] $ynode
    terminal n[expr {$k + 1}] metal3 [expr {$x + 0.155}] 2.0 [expr {$x + 0.355}] 2.5 0
}
cut via3 [expr {4 * $pitch + 0.255}] $ynode
cut via2 -0.6 $ynode 0.4
cut via3 -0.6 $ynode
shape metal4 -0.75 5.37 [expr {4 * $pitch + 0.405}] 5.67

# the first node's load output carries a label, since benches kick the ring there
terminal dummy1 metal2 [expr {$xload - 0.355}] -1.4 [expr {$xload - 0.155}] -0.6 0

# Substrate guard ring
set ring {-17.9 -3.65 11.95 15.25}
lassign $ring gx1 gy1 gx2 gy2
foreach {x1 y1 x2 y2} [list $gx1 $gy1 $gx2 [expr {$gy1 + 0.3}] \
        $gx1 [expr {$gy2 - 0.3}] $gx2 $gy2 \
        $gx1 $gy1 [expr {$gx1 + 0.3}] $gy2 \
        [expr {$gx2 - 0.3}] $gy1 $gx2 $gy2] {
    shape psubdiff $x1 $y1 $x2 $y2
    shape metal1 $x1 $y1 $x2 $y2
    shape psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}
shape metal1 $gx1 -2.75 [expr {$xseg1 - 0.15}] -2.45

# Ports leave the ring on metal2 and metal3
set xout [expr {4 * $pitch + $xload - 0.255}]
cut via2 $xout $ylpmos
shape metal3 $xout -1.80 12.6 -1.50
cut via1 $xmin 7.35
shape metal2 [expr {$gx1 - 0.5}] 7.20 $xmin 7.50
cut via1 $xdrain 9.15
shape metal2 [expr {$xdrain - 0.1}] 9.15 [expr {$xdrain + 0.1}] [expr {$gy2 + 0.5}]

terminal vctrl metal2 [expr {$gx1 - 0.5}] 7.20 [expr {$gx1 - 0.1}] 7.50
terminal ioff metal2 [expr {$xdrain - 0.1}] [expr {$gy2 + 0.1}] [expr {$xdrain + 0.1}] [expr {$gy2 + 0.5}]
terminal out metal3 12.2 -1.80 12.6 -1.50
terminal vdd metal1 -7.0 [lindex $vddrail 0] 11.2 [lindex $vddrail 1]
terminal vss metal1 $gx1 $gy1 $gx2 [expr {$gy1 + 0.3}]
shape metal1 -1.5 [lindex $vbnline 0] -1.0 [lindex $vbnline 1]
terminal vbn metal1 -1.5 [lindex $vbnline 0] -1.0 [lindex $vbnline 1] 0

# Output buffer and divider flip-flop

proc draw_outbuf {} {outbuf_dff::outbuf}
proc draw_dff {} {outbuf_dff::dff}

namespace eval outbuf_dff {}

# Drawing helpers, in um
proc outbuf_dff::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc outbuf_dff::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc outbuf_dff::xs {args} {
    lmap term $args {uplevel 1 [list expr $term]}
}

# Place a generated device with the middle of its gates at x and of its
# diffusion at y
proc outbuf_dff::device {name type x y w nf args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l 0.13 nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$nf > 1}] {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete

    # The origin of a generated cell moves with its gate contacts, so the
    # device is placed by its first drain label instead.
    set reach 0.19
    if {[dict exists $args gate_to_diffcont]} {
        set reach [dict get $args gate_to_diffcont]
    }
    set x [expr {$x - $nf * (0.065 + $reach)}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child label [expr {$nf == 1 ? "D" : "D0"}]
    identify $name
}

# Vertical metal1 as wide as a contact strip
proc outbuf_dff::strip {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc outbuf_dff::via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Horizontal metal2 with a via1 onto the metal1 under each tap
proc outbuf_dff::track {y taps} {
    set taps [lsort -real $taps]
    rect metal2 [expr {[lindex $taps 0] - 0.15}] [expr {$y - 0.1}] \
        [expr {[lindex $taps end] + 0.15}] [expr {$y + 0.1}]
    foreach x $taps {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Stacked via1 and via2 on a piece of metal2 track
proc outbuf_dff::stack {x y} {
    rect metal2 [expr {$x - 0.36}] [expr {$y - 0.1}] [expr {$x + 0.36}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc outbuf_dff::write {cell} {
    select top cell
    gds write $cell
}

# Output buffer
#
# The last two stages have wide rails of their own, and they meet the input
# stage's narrow rails only under the vdd and vss pins. This keeps the 200 fF
# edges off the rails that the input stage shares with the ring.
proc outbuf_dff::outbuf {} {
    load outbuf

    # rows and stage columns
    set ntop 6.2
    set pbot 7.4
    set mid 6.8
    set x1 0.8
    set x2 3.0
    set x3 5.2
    set right 7.0
    set top 13.7

    # The generator's S contacts carry metal2 here (viasrc) and are the stage
    # outputs. Its D contacts go to the rails.
    device MP2 sg13_lv_pmos $x1 [expr {$pbot + 0.9}] 1.8 1 topc 0 botc 1 viasrc 100
    device MN2 sg13_lv_nmos $x1 [expr {$ntop - 0.45}] 0.9 1 topc 1 botc 0 viasrc 100
    device MP3 sg13_lv_pmos $x2 [expr {$pbot + 1.75}] 3.5 2 topc 0 botc 1 viasrc 100
    device MN3 sg13_lv_nmos $x2 [expr {$ntop - 1.75}] 3.5 1 topc 1 botc 0 viasrc 100
    device MP4 sg13_lv_pmos $x3 [expr {$pbot + 2.5}] 5 4 topc 0 botc 1 viasrc 100
    device MN4 sg13_lv_nmos $x3 [expr {$ntop - 2.5}] 5 2 topc 1 botc 0 viasrc 100

    # wells and ties
    rect nwell 0 [expr {$pbot - 0.31}] $right $top
    rect nsd 0.3 13.15 1.05 13.45
    rect nsc 0.37 13.22 0.98 13.38
    rect nsd 2.6 12.85 [expr {$right - 0.3}] 13.15
    rect nsc 2.67 12.92 [expr {$right - 0.37}] 13.08
    rect psd 0.3 0.15 1.05 0.45
    rect psc 0.37 0.22 0.98 0.38
    rect psd 2.6 0.3 [expr {$right - 0.3}] 0.6
    rect psc 2.67 0.37 [expr {$right - 0.37}] 0.53

    # The rails stop short of the cell's sides, so that no neighbor can join
    # the two pairs by abutment.

    # input stage rails
    rect metal1 0.2 [expr {$top - 0.6}] 1.5 $top
    rect metal1 0.2 0 1.5 0.6
    strip [expr {$x1 - 0.255}] [expr {$pbot + 1.7}] $top
    strip [expr {$x1 - 0.255}] 0 [expr {$ntop - 0.8}]

    # output stage rails and straps
    rect metal1 2.0 [expr {$top - 1.0}] [expr {$right - 0.2}] $top
    rect metal1 2.0 0 [expr {$right - 0.2}] 1.0
    foreach x [xs {$x2 - 0.51} {$x2 + 0.51} {$x3 - 1.02} $x3 {$x3 + 1.02}] {
        strip $x [expr {$pbot + 3}] $top
    }
    foreach x [xs {$x2 - 0.255} {$x3 - 0.51} {$x3 + 0.51}] {
        strip $x 0 [expr {$ntop - 3.4}]
    }

    # supply pins, where the two pairs of rails meet
    rect via1 1.1 [expr {$top - 0.4}] 1.4 [expr {$top - 0.2}]
    rect via1 2.1 [expr {$top - 0.4}] 2.4 [expr {$top - 0.2}]
    pin vdd metal2 1.0 [expr {$top - 0.5}] 2.5 [expr {$top - 0.1}]
    rect via1 1.1 0.2 1.4 0.4
    rect via1 2.1 0.2 2.4 0.4
    pin vss metal2 1.0 0.1 2.5 0.5

    # gate columns
    set gbot [expr {$ntop + 0.14}]
    set gtop [expr {$pbot - 0.14}]
    rect metal1 0.2 $gbot [expr {$x1 + 0.2}] $gtop
    rect metal1 [expr {$x2 - 0.75}] $gbot [expr {$x2 + 0.51}] $gtop
    rect metal1 [expr {$x3 - 1.2}] $gbot [expr {$x3 + 1.02}] $gtop

    # stage outputs
    set b2 [expr {$x1 + 0.255}]
    rect metal2 [expr {$b2 - 0.1}] [expr {$ntop - 0.2}] [expr {$b2 + 0.1}] [expr {$pbot + 0.2}]
    rect metal2 [expr {$b2 - 0.1}] [expr {$mid - 0.1}] [expr {$x2 - 0.55}] [expr {$mid + 0.1}]
    via [expr {$x2 - 0.55}] $mid
    rect metal2 [expr {$x2 - 0.1}] [expr {$mid - 0.1}] [expr {$x2 + 0.1}] [expr {$pbot + 0.2}]
    rect metal2 [expr {$x2 + 0.155}] [expr {$ntop - 0.2}] [expr {$x2 + 0.355}] [expr {$mid + 0.1}]
    rect metal2 [expr {$x2 - 0.1}] [expr {$mid - 0.1}] [expr {$x3 - 1.0}] [expr {$mid + 0.1}]
    via [expr {$x3 - 1.0}] $mid
    foreach x [xs {$x3 - 0.51} {$x3 + 0.51}] {
        rect metal2 [expr {$x - 0.1}] [expr {$mid - 0.1}] [expr {$x + 0.1}] [expr {$pbot + 0.2}]
    }
    rect metal2 [expr {$x3 - 0.1}] [expr {$ntop - 0.2}] [expr {$x3 + 0.1}] [expr {$mid + 0.1}]

    # signal pins
    via 0.45 $mid
    pin in metal2 0 [expr {$mid - 0.1}] 0.6 [expr {$mid + 0.1}]
    pin out metal2 [expr {$x3 - 0.61}] [expr {$mid - 0.1}] $right [expr {$mid + 0.1}]

    write outbuf
}

# Divider flip-flop
#
# Gates that are one net in both rows are contacted in the channel between the
# rows. Those devices get 0.4 um from gate to contact, so that their drain
# strips can cross the channel on metal1 beside the gate contacts. The
# transmission gates are contacted above and below the rows instead, where ck
# and ckb run twice, 0.4 um apart to keep their coupling down.
proc outbuf_dff::dff {} {
    load dff

    # rows, tracks and columns
    set n0 2.1
    set p0 4.0
    set right 18.7
    set top [expr {$p0 + 2.5}]
    set t1 [expr {$n0 + 0.3}]
    set t2 [expr {$t1 + 0.41}]
    set t3 [expr {$t2 + 0.41}]
    set t4 [expr {$t3 + 0.41}]
    set nandm 1.48
    set invm 3.575
    set tg12 5.25
    set clk1 6.925
    set clk2 8.555
    set tg34 10.23
    set invs 11.905
    set nands 14.0
    set bufq 16.095
    set bufqb 17.725
    set reach 0.465
    set long {gate_to_diffcont 0.4}
    set pgate {topc 0 botc 1}
    set ngate {topc 1 botc 0}

    # master
    device MPMAB sg13_lv_pmos $nandm [expr {$p0 + 0.3}] 0.6 2 {*}$long {*}$pgate conn_gates 0
    device MNMAB sg13_lv_nmos $nandm [expr {$n0 - 0.3}] 0.6 2 {*}$long {*}$ngate conn_gates 0
    device MPM sg13_lv_pmos $invm [expr {$p0 + 0.3}] 0.6 1 {*}$long {*}$pgate
    device MNM sg13_lv_nmos $invm [expr {$n0 - 0.15}] 0.3 1 {*}$long {*}$ngate
    device MPT12 sg13_lv_pmos $tg12 [expr {$p0 + 0.3}] 0.6 2 topc 1 botc 0 conn_gates 0
    device MNT12 sg13_lv_nmos $tg12 [expr {$n0 - 0.15}] 0.3 2 topc 0 botc 1 conn_gates 0

    # clock
    device MPC1 sg13_lv_pmos $clk1 [expr {$p0 + 0.3}] 0.6 1 {*}$long {*}$pgate
    device MNC1 sg13_lv_nmos $clk1 [expr {$n0 - 0.15}] 0.3 1 {*}$long {*}$ngate
    device MPC2 sg13_lv_pmos $clk2 [expr {$p0 + 0.3}] 0.6 1 {*}$long {*}$pgate
    device MNC2 sg13_lv_nmos $clk2 [expr {$n0 - 0.15}] 0.3 1 {*}$long {*}$ngate

    # slave and outputs
    device MPT34 sg13_lv_pmos $tg34 [expr {$p0 + 0.3}] 0.6 2 topc 1 botc 0 conn_gates 0
    device MNT34 sg13_lv_nmos $tg34 [expr {$n0 - 0.15}] 0.3 2 topc 0 botc 1 conn_gates 0
    device MPS sg13_lv_pmos $invs [expr {$p0 + 0.3}] 0.6 1 {*}$long {*}$pgate
    device MNS sg13_lv_nmos $invs [expr {$n0 - 0.15}] 0.3 1 {*}$long {*}$ngate
    device MPSAB sg13_lv_pmos $nands [expr {$p0 + 0.3}] 0.6 2 {*}$long {*}$pgate conn_gates 0
    device MNSAB sg13_lv_nmos $nands [expr {$n0 - 0.3}] 0.6 2 {*}$long {*}$ngate conn_gates 0
    device MPQ sg13_lv_pmos $bufq [expr {$p0 + 0.5}] 1 1 {*}$long {*}$pgate
    device MNQ sg13_lv_nmos $bufq [expr {$n0 - 0.25}] 0.5 1 {*}$long {*}$ngate
    device MPQB sg13_lv_pmos $bufqb [expr {$p0 + 0.5}] 1 1 {*}$long {*}$pgate
    device MNQB sg13_lv_nmos $bufqb [expr {$n0 - 0.25}] 0.5 1 {*}$long {*}$ngate

    # wells, ties and rails
    rect nwell 0 [expr {$p0 - 0.31}] $right $top
    rect nsd 0.3 [expr {$top - 0.55}] [expr {$right - 0.3}] [expr {$top - 0.25}]
    rect nsc 0.37 [expr {$top - 0.48}] [expr {$right - 0.37}] [expr {$top - 0.32}]
    rect psd 0.3 0.12 [expr {$right - 0.3}] 0.42
    rect psc 0.37 0.19 [expr {$right - 0.37}] 0.35
    pin vdd metal1 0 [expr {$top - 0.6}] $right $top
    pin vss metal1 0 0 $right 0.55
    foreach x [xs {$nandm - 2 * $reach} {$nandm + 2 * $reach} {$invm - $reach} \
            {$clk1 - $reach} {$clk2 - $reach} {$invs - $reach} {$nands - 2 * $reach} \
            {$nands + 2 * $reach} {$bufq - $reach} {$bufqb - $reach}] {
        strip $x [expr {$p0 + 0.3}] [expr {$top - 0.5}]
    }
    foreach x [xs {$nandm + 2 * $reach} {$invm - $reach} {$clk1 - $reach} \
            {$clk2 - $reach} {$invs - $reach} {$nands + 2 * $reach} {$bufq - $reach} \
            {$bufqb - $reach}] {
        strip $x 0.3 [expr {$n0 - 0.15}]
    }

    # drains across the channel
    set m2n [expr {$nandm - 2 * $reach}]
    set s3n [expr {$nands - 2 * $reach}]
    foreach x [xs {$invm + $reach} {$tg12 - 0.51} $tg12 {$tg12 + 0.51} {$clk1 + $reach} \
            {$clk2 + $reach} {$tg34 - 0.51} $tg34 {$tg34 + 0.51} {$invs + $reach} \
            {$bufq + $reach} {$bufqb + $reach}] {
        strip $x [expr {$n0 - 0.1}] [expr {$p0 + 0.1}]
    }
    strip $m2n [expr {$n0 - 0.1}] [expr {$t2 + 0.145}]
    strip $nandm [expr {$t2 - 0.145}] [expr {$p0 + 0.1}]
    strip $s3n [expr {$n0 - 0.1}] [expr {$t3 + 0.145}]
    strip $nands [expr {$t3 - 0.145}] [expr {$p0 + 0.1}]

    # gates joined across the channel, and ckb to the second clock inverter
    foreach x [xs {$nandm - $reach} {$nandm + $reach} $invm $clk1 $clk2 $invs \
            {$nands - $reach} {$nands + $reach} $bufq $bufqb] {
        strip $x [expr {$n0 + 0.14}] [expr {$p0 - 0.14}]
    }
    rect metal1 [expr {$clk1 + $reach}] [expr {$n0 + 0.8}] $clk2 [expr {$n0 + 1.0}]

    # ck and ckb above the pmos and below the nmos
    set ckhigh [expr {$p0 + 0.89}]
    set ckbhigh [expr {$p0 + 1.5}]
    set ckblow [expr {$n0 - 0.59}]
    set cklow 0.9
    set ck [xs {$tg12 - 0.255} {$clk2 + $reach} {$tg34 + 0.255}]
    set ckb [xs {$tg12 + 0.255} {$clk1 + $reach} {$tg34 - 0.255}]
    foreach x [xs {$tg12 - 0.255} {$tg34 + 0.255}] {
        strip $x [expr {$p0 + 0.74}] [expr {$ckhigh + 0.2}]
        strip $x [expr {$ckblow - 0.205}] [expr {$n0 - 0.44}]
    }
    foreach x [xs {$tg12 + 0.255} {$tg34 - 0.255}] {
        strip $x [expr {$p0 + 0.74}] [expr {$ckbhigh + 0.145}]
        strip $x [expr {$cklow - 0.145}] [expr {$n0 - 0.44}]
    }
    strip [lindex $ckb 1] [expr {$p0 + 0.3}] [expr {$ckbhigh + 0.145}]
    strip [lindex $ckb 1] [expr {$ckblow - 0.145}] [expr {$n0 - 0.15}]
    strip [lindex $ck 1] [expr {$p0 + 0.3}] [expr {$ckhigh + 0.145}]
    strip [lindex $ck 1] [expr {$cklow - 0.145}] [expr {$n0 - 0.15}]
    track $ckhigh $ck
    track $ckbhigh $ckb
    track $ckblow [lreplace $ck 1 1 [lindex $ckb 1]]
    track $cklow [lreplace $ckb 1 1 [lindex $ck 1]]

    # m1 s1, m2 s2, m3 s3 qb, rst_n q
    track $t1 [xs {$nandm - $reach} $tg12]
    track $t1 [xs $tg34 $invs $bufq]
    track $t2 [xs $m2n $nandm $invm {$tg34 - 0.51}]
    track $t2 [xs {$invs + $reach} {$nands - $reach} $bufqb]
    track $t3 [xs {$invm + $reach} {$tg12 + 0.51}]
    track $t3 [xs {$tg34 + 0.51} $s3n $nands]
    track $t3 [xs {$bufqb + $reach}]
    track $t4 [xs {$nandm + $reach} {$nands + $reach}]
    track $t4 [xs {$bufq + $reach}]

    # signal pins
    stack $clk1 $t1
    pin clk metal3 0 [expr {$t1 - 0.1}] [expr {$clk1 + 0.19}] [expr {$t1 + 0.1}]
    stack [expr {$tg12 - 0.51}] [expr {$p0 + 0.3}]
    pin d metal3 [expr {$tg12 - 0.7}] [expr {$p0 + 0.2}] $right [expr {$p0 + 0.4}]
    pin rst_n metal2 0 [expr {$t4 - 0.1}] [expr {$nandm + $reach}] [expr {$t4 + 0.1}]
    pin q metal2 [expr {$bufq + $reach}] [expr {$t4 - 0.1}] $right [expr {$t4 + 0.1}]
    pin qb metal2 [expr {$bufqb + $reach - 0.29}] [expr {$t3 - 0.1}] $right [expr {$t3 + 0.1}]

    write dff
}

# Core picture: the outbuf beside the ring with its input on the vco's out,
# the dff turned upright beside the outbuf, which keeps the core near 900 um2
set drawn {vco vcobias vcostage vcoload}
draw_outbuf
load core -silent
getcell vco child 0 0 parent 0 0
set xbuf 12.9
select cell [getcell outbuf child 0 0 parent ${xbuf}um 0]
set xdff [expr {[lindex [box values] 2] + 0.6}]
draw_dff
load core -silent
select cell [getcell dff 90 child 0 0 parent 0 0]
move to ${xdff}um ${gy1}um

# ringbuf: the vco's out on metal3 up to the outbuf's input
shape metal3 12.2 -1.80 12.6 7.10
cut via2 [expr {$xbuf + 0.45}] 6.8
shape metal3 12.2 6.65 [expr {$xbuf + 0.6}] 6.95

# The dff is turned upright, so its left edge (clk, rst_n) faces the top of the
# core and its rails run up its sides, vss at xdff and vdd at its right edge.
set xdffvdd [expr {$xdff + 6.22}]
set ytop [expr {$gy1 + 18.7}]

# clkout: outbuf out on metal3 across the gap and down the dff's clk line
set xclk [expr {$xdff + 2.4}]
cut via2 [expr {$xbuf + 6.7}] 6.8
shape metal3 [expr {$xbuf + 6.55}] 6.65 [expr {$xclk + 0.1}] 6.95
shape metal3 [expr {$xclk - 0.1}] 6.65 [expr {$xclk + 0.1}] 8.0

# div2b: qb up to d on metal3 at the bottom of the dff. The via2 keeps qb's
# own 0.2 um width, since q runs 0.21 um beside it.
set xqb [expr {$xdff + 3.22}]
set xq [expr {$xdff + 3.63}]
set xd [expr {$xdff + 4.3}]
shape via2 [expr {$xqb - 0.1}] [expr {$gy1 + 0.45}] [expr {$xqb + 0.1}] [expr {$gy1 + 0.65}]
shape metal3 [expr {$xqb - 0.15}] [expr {$gy1 + 0.4}] [expr {$xd + 0.1}] [expr {$gy1 + 0.7}]

# vdd on metal4 over the top of the three cells: the vco's rail, the outbuf's
# pin, where its own output straps meet its input stage's rail, and the dff's
# rail. Metal4, because the dff's clk line reaches its top edge on metal3.

# Via stack; the pads between the cuts are grown to the kit's least metal area
proc stack {x y} {
    cut via1 $x $y
    cut via2 $x $y
    cut via3 $x $y
    foreach layer {metal2 metal3} {
        shape $layer [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
}
foreach x {9.4 10.4} {stack $x 13.89}
foreach x [list [expr {$xbuf + 1.4}] [expr {$xbuf + 2.1}]] {
    cut via2 $x 13.4
    cut via3 $x 13.4
}
shape metal3 [expr {$xbuf + 1.25}] 13.25 [expr {$xbuf + 2.25}] 13.55
foreach y {12.8 13.8} {stack $xdffvdd $y}
shape metal4 9.2 12.6 [expr {$xdffvdd + 0.28}] 14.05

# vss on metal2 under the outbuf: the vco's guard ring, the outbuf's pin and
# the dff's rail
foreach x {9.4 10.4 11.4} {cut via1 $x [expr {$gy1 + 0.15}]}
foreach y {0.15 0.6} {cut via1 [expr {$xdff + 0.28}] [expr {$gy1 + $y}]}
shape metal2 9.2 $gy1 [expr {$xdff + 0.5}] [expr {$gy1 + 0.6}]
shape metal2 [expr {$xbuf + 1.0}] $gy1 [expr {$xbuf + 2.5}] 0.5

# Ports, labelled in the top cell
terminal vctrl metal2 -18.4 7.20 -18.0 7.50
terminal ioff metal2 -7.81 15.35 -7.61 15.75
terminal rst_n metal2 [expr {$xq - 0.1}] [expr {$ytop - 0.3}] [expr {$xq + 0.1}] $ytop
terminal clkout metal3 [expr {$xbuf + 6.55}] 6.65 $xdff 6.95
terminal div2 metal2 [expr {$xq - 0.1}] $gy1 [expr {$xq + 0.1}] [expr {$gy1 + 0.3}]
terminal vdd metal4 9.2 12.6 [expr {$xdffvdd + 0.28}] 14.05
terminal vss metal2 9.2 $gy1 [expr {$xdff + 0.5}] [expr {$gy1 + 0.6}]
select top cell
lassign [box values] x1 y1 x2 y2
puts "core: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um,\
    [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
set top core

# GDS
# Magic drops the pSD of an rppd from every GDS written after the first one
# that holds it, so we write the top cell once and split it. It also writes
# no EXTBlock (111/0) over an rppd, without which the kit's LVS sees no
# resistor, so we add it: the resistor's poly grown 0.18 um, gaps under
# 0.31 um closed.
load $top -silent
gds write $top
set split {
import sys
import klayout.db as db
top, names = sys.argv[1], sys.argv[2:]
full = db.Layout()
full.read(top + ".gds")
poly = full.layer(5, 0)
body = full.layer(128, 0)
block = full.layer(111, 0)
grow = int(round(0.18 / full.dbu))
close = int(round(0.155 / full.dbu))
for cell in full.each_cell():
    marker = db.Region(cell.shapes(body))
    if not marker.is_empty():
        resistor = (db.Region(cell.shapes(poly)) + marker).merged().interacting(marker)
        cell.shapes(block).insert(resistor.sized(grow).sized(close).sized(-close))
full.write(top + ".gds")
for name in names:
    part = db.Layout()
    part.dbu = full.dbu
    part.create_cell(name).copy_tree(full.cell(name))
    part.write(name + ".gds")
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c $split $top {*}$drawn
quit -noprompt
