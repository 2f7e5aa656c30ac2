# Output buffer and divider flip-flop, drawn for layout/core.tcl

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
