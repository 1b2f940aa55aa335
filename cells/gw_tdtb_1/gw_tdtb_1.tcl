# sections, left to right: pulse | qlatch | clk | elatch | dyn
# P runs on met1 at 0.385..0.615 from pulse over both latches to dyn, and CLKP at 2.105..2.335
# from clk over elatch. qlatch and elatch are one drawing, elatch mirrored, so that each takes
# its data from its outer side and its clocks from clk. qlatch and elatch are placed so that Q
# and ERROR fall on the hd grid. pulse is layout/pulse.tcl's generator with one pair after S1
# and the chain driven by DN, so its output Y is P.

# nfets: VGND [CLKP] F [P] K [KB] FK [CLKP] VGND [K] KB, a width step at K
# pfets: VPWR [KB] K [CLKP] VPWR [K] KB from MKP on, none under MFOOT and MP
# K runs on lane L from the left edge under every gate to the inverter's gate, and MKP's
# drain reaches it on met1. KB runs on li1 above the lane from the keeper's gate to the
# inverter's drains, the n drain joining on met1. CLKP drops from its met1 track to both
# gates, and MFOOT's gate turns left under the lane to its contact at the edge, so that
# P's gate contact can sit left of MP.

# contact of one cut at x, its li1 from y0 to y1
proc dyn_contact {side x w y0 y1} {
    set x0 [expr {$x - 0.085}]
    set x1 [expr {$x + 0.085}]
    if {$side eq "n"} {
        set d0 [gw::f ndiff_y0]
        set d1 [expr {$d0 + $w}]
        gw::trim n $x0 $x1 $d0 $d1 0.34 0.51
    } else {
        set d1 [gw::f pdiff_y1]
        set d0 [expr {$d1 - $w}]
        gw::trim p $x0 $x1 $d0 $d1 2.21 2.38
    }
    gw::rect li1 $x0 $y0 $x1 $y1
}

proc dyn_section {x0} {
    set L 0.15
    set wide 0.65
    set narrow 0.42
    set n0 [gw::f ndiff_y0]
    set p1 [gw::f pdiff_y1]
    set h [gw::f height]
    set ntop [expr {$n0 + $wide}]
    set nlow [expr {$n0 + $narrow}]
    set pbot [expr {$p1 - $narrow}]

    # columns
    set series [expr {$L + [gw::r poly_space]}]
    set pitch [gw::contacted_pitch $L $L]
    set c0 [expr {$x0 + 0.285}]
    set g0 [expr {$c0 + 0.22}]
    set g1 [expr {$g0 + $series}]
    set g2 [expr {$g1 + [gw::step_pitch $L $L]}]
    set g3 [expr {$g2 + $pitch}]
    set g4 [expr {$g3 + $pitch}]
    set kp [expr {$g2 + 0.22}]
    set cv [expr {$g3 + 0.22}]
    set kb [expr {$g4 + 0.22}]
    set vp [expr {$g2 - 0.305}]

    # devices
    gw::nfet MFOOT $g0 $wide $L
    gw::nfet MP $g1 $wide $L
    gw::nfet MKN $g2 $narrow $L
    gw::nfet MFOOTK $g3 $narrow $L
    gw::nfet MKBN $g4 $narrow $L
    gw::pfet MKP $g2 $narrow $L
    gw::pfet MPRE $g3 $narrow $L
    gw::pfet MKBP $g4 $narrow $L

    # F and FK without contacts, K's n contact at the width step
    gw::series $g0 $g1 $L $wide
    gw::uncontact n [expr {$g2 + $L / 2.0}] [expr {$g3 - $L / 2.0}] $n0 $nlow
    gw::step n $g1 $L $wide $g2 $L $narrow
    gw::trim n [expr {$g1 + 0.135}] [expr {$g2 - 0.135}] $n0 $nlow 0.34 0.51
    gw::rect li1 [expr {$g1 + 0.135}] 0.26 [expr {$g2 - 0.135}] 1.02

    # MKP's VPWR contact moved left, clear of K's li1 over MKP's gate
    gw::uncontact p [expr {$g2 - 0.365}] [expr {$g2 - $L / 2.0}] $pbot $p1
    gw::rect pdiff [expr {$vp - 0.145}] $pbot [expr {$g2 - $L / 2.0}] $p1
    dyn_contact p $vp $narrow 2.13 $h

    # the other contacts
    dyn_contact n $c0 $wide 0 0.59
    dyn_contact n $cv $narrow 0 0.59
    dyn_contact n $kb $narrow 0.26 0.59
    dyn_contact p $kp $narrow 2.13 2.46
    dyn_contact p $cv $narrow 2.13 $h
    dyn_contact p $kb $narrow 1.195 2.46

    # gate lines
    gw::gate_line $g0 $L $ntop 1.11
    gw::gate_line $g1 $L $ntop 1.635
    foreach g [list $g2 $g3 $g4] { gw::gate_line $g $L $nlow $pbot }

    # CLKP: MFOOT's gate under the lane to a contact at the edge, MPRE's contact above KB
    set xa [expr {$x0 + 0.245}]
    gw::rect poly [expr {$x0 + 0.11}] 0.96 [expr {$g0 + $L / 2.0}] 1.11
    gw::rect poly [expr {$x0 + 0.11}] 0.96 [expr {$x0 + 0.38}] 1.195
    gw::pad $xa $L [expr {$xa - 0.085}] 1.275 y
    gw::mcon $xa 1.36
    gw::rect met1 [expr {$xa - 0.115}] 1.215 [expr {$xa + 0.115}] 2.335
    set xc [expr {$g3 + 0.005}]
    gw::pad $g3 $L [expr {$xc - 0.085}] 1.655 y
    gw::mcon $xc 1.74
    gw::rect met1 [expr {$xc - 0.115}] 1.595 [expr {$xc + 0.115}] 2.335
    gw::rect met1 $x0 2.105 [expr {$xc + 0.115}] 2.335

    # P: contact left of MP, up from its met1 track
    set xp [expr {$g1 - 0.06}]
    gw::pad $g1 $L [expr {$xp - 0.085}] 1.385 y
    gw::mcon $xp 1.47
    gw::rect met1 $x0 0.385 [expr {$xp + 0.115}] 0.615
    gw::rect met1 [expr {$xp - 0.115}] 0.385 [expr {$xp + 0.115}] 1.615

    # K: lane L from the left edge to the inverter's gate, MKP's drain down on met1
    set li_k [gw::pad $g4 $L [expr {$g4 - 0.085}] 0.85 x]
    gw::rect li1 $x0 0.85 [lindex $li_k 2] 1.02
    gw::net_label K [expr {$g1 + 0.22}] 0.935
    set xk [expr {$kp - 0.18}]
    gw::rect li1 [expr {$xk - 0.085}] 2.13 [expr {$kp + 0.085}] 2.46
    gw::rect li1 [expr {$xk - 0.085}] 1.76 [expr {$xk + 0.085}] 2.46
    gw::mcon $xk 1.845
    gw::mcon $xk 0.935
    gw::mcon [expr {$xk + 0.36}] 0.935
    gw::rect met1 [expr {$xk - 0.145}] 0.82 [expr {$xk + 0.145}] 1.96
    gw::rect met1 [expr {$xk - 0.145}] 0.82 [expr {$xk + 0.505}] 1.05

    # KB: keeper gate contact, li1 over the lane to the inverter's drains, met1 to the n drain
    gw::pad $g2 $L [expr {$g2 - 0.085}] 1.195 x
    gw::rect li1 [expr {$g2 - 0.165}] 1.195 [expr {$kb + 0.085}] 1.365
    foreach y {0.50 1.28 1.64} { gw::mcon $kb $y }
    gw::rect met1 [expr {$kb - 0.145}] 0.385 [expr {$kb + 0.145}] 1.785

    return [expr {$kb + 0.285}]
}

set size [dict create pulse 5.705 latch 4.405 clk 1.56 dyn 2.73]


# places: qlatch right of pulse where every pin finds a track
set xq [latch_place [dict get $size pulse] $size 1]
set xc [expr {$xq + [dict get $size latch]}]
set xe [expr {$xc + [dict get $size clk]}]
set xd [expr {$xe + [dict get $size latch]}]
set sites [expr {int(ceil(($xd + [dict get $size dyn]) / [gw::f site] - 1e-6))}]

gw::cell_begin gw_tdtb_1 $sites
gw::frame
foreach {name x0 x1} [list pulse 0 [pulse_section 0 1 0.42 DN 0] \
        qlatch $xq [latch_section $xq 0 Q] clk $xc [clk_section $xc [dict get $size clk]] \
        elatch $xe [latch_section $xe 1 E] dyn $xd [dyn_section $xd]] {
    set width [expr {$x1 - $x0}]
    if {$name in {qlatch elatch}} { set name latch }
    if {abs($width - [dict get $size $name]) > 1e-6} {
        error "gw_tdtb_1: $name section is $width um wide, not [dict get $size $name]"
    }
}

# P over the latches, CLKP over elatch, 0.14 um high there as the latches' upper track
gw::rect met1 [expr {$xq - 0.1}] 0.385 [expr {$xd + 0.1}] 0.615
gw::rect met1 [expr {$xe - 0.1}] 2.195 [expr {$xd + 0.1}] 2.335

# pins: inputs, VGND VNB VPB VPWR, outputs
set reach [latch_pin_reach $xc $size 1]
track_pin CLK 1 {*}[dict get $reach CLK] 4 input
gw::pin D 2 1 4 input
gw::supply_pins 3 4 5 6
track_pin ERROR 7 {*}[dict get $reach ERROR] 4 output
track_pin Q 8 {*}[dict get $reach Q] 4 output
gw::net_label P [expr {$xd + 0.81}] 1.60
