# sections, left to right: pulse | qlatch | clk | hold
# pulse is layout/pulse.tcl's generator with two pairs after S1 and the chain driven by D,
# so its output Y is XN. XN runs on met1 at 0.385..0.615 over qlatch and clk to the hold
# cell's NOR.

# hold cell of gw_ditd_1, one n strip and three p islands:
#   n  ERROR [SB] VGND [CLKP] W1 [X] SB [S] VGND [SB] S [X] W0 [CLKN] VGND [XN] X [RESET] VGND [RESET] S
#   p  ERROR [SB] VPWR over the first column, SB [S] VPWR [SB] S over the pair, X [XN] XM [RESET] VPWR
# SB and S join their n and p contacts on li1 beside the pair, whose gates cross between
# them on two rows. SB runs to MERN's gate on li1 between the low CLKP contact and the high
# X contact of the write stack. S runs to MRST's drain on li1 over the right part, and X
# joins its contacts and both X gates on met1 above it.
# The checks measure corners as Euclidean, and several gaps here rely on it.

# midpoint on the 0.005 um grid
proc hold_mid {a b} { return [expr {round(($a + $b) * 100) / 200.0}] }

# Gate contact with its cut's lower left corner at (cx, cy). Poly reaches 0.08 um past the
# cut on the sides given by enc and 0.05 um on the others.
proc hold_pad {x0 cx cy enc} {
    if {$enc eq "x"} { set ex 0.08; set ey 0.05 } else { set ex 0.05; set ey 0.08 }
    latch_rect $x0 1 poly [expr {$cx - $ex}] [expr {$cx + 0.17 + $ex}] [expr {$cy - $ey}] [expr {$cy + 0.17 + $ey}]
    latch_rect $x0 1 polycont $cx [expr {$cx + 0.17}] $cy [expr {$cy + 0.17}]
}

# mcon centred at x relative to the section
proc hold_mcon {x0 x y} { gw::mcon [expr {$x0 + $x}] $y }

proc hold_section {x0} {
    set L 0.15
    set w 0.65
    set n0 [gw::f ndiff_y0]
    set nt [expr {$n0 + $w}]
    set p1 [gw::f pdiff_y1]
    set top [gw::f height]
    set pe [expr {$p1 - 0.88}]
    set ph [expr {$p1 - 0.42}]
    set px [expr {$p1 - 0.64}]

    # heights of the low and high gate contacts
    set low 1.08
    set high 1.77

    # columns, each from the constraint that sets it
    # MERN's gate sits where ERROR can pass between its contact and the clock section.
    # MW1X's high contact keeps 0.235 um from MERP and MHP1, both trimmed to 0.04 um past
    # their cuts (licon.9). MHN1's gate contact is centred and MHN2's keeps 0.215 um from
    # MHN1's gate. S rises right of MHN2's contact, and MW0X's contact, bridged to its gate,
    # right of S, 0.235 um from MPXN. The write stacks' pairs and XN's drop beside X's set
    # the rest.
    set g1 0.515
    set g2 [expr {$g1 + 0.485}]
    set g3 [expr {$g2 + 0.365}]
    set kx3 [expr {$g1 + 0.345 + 0.235}]
    set g4 [expr {$kx3 + 0.17 + 0.2 + 0.345}]
    set g5 [expr {$g4 + 0.44}]
    set kx5 [expr {$g4 + 0.34}]
    set sc [expr {$kx5 + 0.43}]
    set kx6 [expr {$sc + 0.34}]
    set g6 [expr {$g5 + 0.44}]
    set g7 [expr {$g6 + 0.365}]
    set kx8 [expr {$g7 + 0.48}]
    set g8 [expr {$kx6 + 0.17 + 0.235 + 0.345}]
    set g9 [expr {max($kx8 + 0.51, $g8 + 0.44)}]
    set g10 [expr {$g9 + 0.44}]
    set edge [expr {$g10 + 0.365 + 0.14}]

    # devices
    foreach {name x} [list MERN $g1 MW1C $g2 MW1X $g3 MHN1 $g4 MHN2 $g5 MW0X $g6 MW0C $g7 MNXN $g8 MNXR $g9 MRST $g10] {
        gw::nfet $name [expr {$x0 + $x}] $w $L
    }
    gw::pfet MERP [expr {$x0 + $g1}] 0.88 $L
    gw::pfet MHP1 [expr {$x0 + $g4}] 0.42 $L
    gw::pfet MHP2 [expr {$x0 + $g5}] 0.42 $L
    gw::pfet MPXN [expr {$x0 + $g8}] 0.64 $L
    gw::pfet MPXR [expr {$x0 + $g9}] 0.64 $L

    # series nodes first, so that their clearing leaves the contacts' li1 alone
    gw::series [expr {$x0 + $g2}] [expr {$x0 + $g3}] $L $w
    gw::series [expr {$x0 + $g6}] [expr {$x0 + $g7}] $L $w
    gw::uncontact p [expr {$x0 + $g8 + 0.075}] [expr {$x0 + $g9 - 0.075}] $px $p1

    # n contacts, two cuts each, li1 held in x off the rail where the node is not VGND
    set c0 0.295
    set c1 0.805
    set ce [expr {$g1 - 0.22}]
    set cv1 [expr {$g1 + 0.22}]
    set csb [expr {$g3 + 0.22}]
    set cv2 [hold_mid $g4 $g5]
    set cs [expr {$g5 + 0.22}]
    set cv3 [hold_mid $g7 $g8]
    set cx [expr {$g8 + 0.22}]
    set cv4 [expr {$g9 + 0.22}]
    set cs2 [expr {$g10 + 0.22}]
    foreach {a b c enc} [list \
            [expr {$g1 - 0.365}] [expr {$g1 - 0.075}] $ce x \
            [expr {$g1 + 0.075}] [expr {$g2 - 0.075}] $cv1 y \
            [expr {$g3 + 0.075}] [expr {$g4 - 0.075}] $csb x \
            [expr {$g4 + 0.075}] [expr {$g5 - 0.075}] $cv2 y \
            [expr {$g5 + 0.075}] [expr {$g6 - 0.075}] $cs x \
            [expr {$g7 + 0.075}] [expr {$g8 - 0.075}] $cv3 y \
            [expr {$g8 + 0.075}] [expr {$g9 - 0.075}] $cx x \
            [expr {$g9 + 0.075}] [expr {$g10 - 0.075}] $cv4 y \
            [expr {$g10 + 0.075}] [expr {$g10 + 0.365}] $cs2 x] {
        latch_contact $x0 1 n $a $b $n0 $nt $c $c0 $c1 $enc
    }

    # p contacts: two cuts on MERP and on MPXR's VPWR, one on the hold pair and on X, whose
    # li1 would come too near the rail or MW0X's gate contact if it held two
    set cpsb [expr {$g4 - 0.22}]
    set cpx [expr {$g8 - 0.22}]
    latch_contact $x0 1 p [expr {$g1 - 0.365}] [expr {$g1 - 0.075}] $pe $p1 $ce 1.85 2.36 x
    latch_contact $x0 1 p [expr {$g1 + 0.075}] [expr {$g1 + 0.365}] $pe $p1 $cv1 1.85 2.36 y
    latch_contact $x0 1 p [expr {$g4 - 0.365}] [expr {$g4 - 0.075}] $ph $p1 $cpsb 2.21 2.38 y
    latch_contact $x0 1 p [expr {$g4 + 0.075}] [expr {$g5 - 0.075}] $ph $p1 $cv2 2.21 2.38 y
    latch_contact $x0 1 p [expr {$g5 + 0.075}] [expr {$g5 + 0.365}] $ph $p1 $cs 2.21 2.38 y
    latch_contact $x0 1 p [expr {$g8 - 0.365}] [expr {$g8 - 0.075}] $px $p1 $cpx 2.21 2.38 y
    latch_contact $x0 1 p [expr {$g9 + 0.075}] [expr {$g9 + 0.365}] $px $p1 $cv4 1.905 2.415 y

    # MERP's, MHP1's and MPXN's ends 0.04 um past the cuts beside the high X contacts
    gw::box [expr {$x0 + $g1 + 0.345}] $pe [expr {$x0 + $g1 + 0.365}] $p1
    erase pdiff
    gw::box [expr {$x0 + $g4 - 0.365}] $ph [expr {$x0 + $g4 - 0.345}] $p1
    erase pdiff
    gw::box [expr {$x0 + $g8 - 0.365}] $px [expr {$x0 + $g8 - 0.345}] $p1
    erase pdiff

    # rails
    foreach c [list $cv1 $cv2 $cv3 $cv4] { latch_rect $x0 1 li1 [expr {$c - 0.085}] [expr {$c + 0.085}] 0 0.30 }
    foreach c [list $cv1 $cv2 $cv4] { latch_rect $x0 1 li1 [expr {$c - 0.085}] [expr {$c + 0.085}] 2.40 $top }

    # gate lines
    foreach {g y1} [list $g1 $pe $g2 1.33 $g3 1.99 $g4 $ph $g5 $ph $g6 1.99 $g7 1.33 $g8 $px $g9 $px $g10 1.33] {
        gw::gate_line [expr {$x0 + $g}] $L $nt $y1
    }

    # gate contacts: MERN below MERP, the low ones over the n strip, MW1X and MW0X high
    # over their pairs' other gates, MHN2 under its p island, RESET on a bridge
    hold_pad $x0 [expr {$g1 - 0.145}] 1.195 y
    hold_pad $x0 [expr {$g2 - 0.145}] $low y
    hold_pad $x0 $kx3 $high x
    latch_rect $x0 1 poly [expr {$kx3 - 0.08}] [expr {$g3 + 0.075}] [expr {$high - 0.05}] [expr {$high + 0.22}]
    set kx4 [expr {$g4 - 0.085}]
    hold_pad $x0 $kx4 $low y
    hold_pad $x0 $kx5 1.625 y
    hold_pad $x0 $kx6 $high x
    latch_rect $x0 1 poly [expr {$g6 - 0.075}] [expr {$kx6 + 0.25}] [expr {$high - 0.05}] [expr {$high + 0.22}]
    hold_pad $x0 [expr {$g7 - 0.025}] $low y
    hold_pad $x0 $kx8 $low y
    set kr [expr {$g9 + 0.22}]
    latch_rect $x0 1 poly [expr {$g9 - 0.075}] [expr {$g10 + 0.075}] 1.0 1.33
    hold_pad $x0 [expr {$kr - 0.085}] $low y

    # li1 of the gate contacts
    latch_rect $x0 1 li1 [expr {$g2 - 0.225}] [expr {$g2 + 0.105}] $low [expr {$low + 0.17}]
    latch_rect $x0 1 li1 [expr {$kx3 - 0.08}] [expr {$kx3 + 0.25}] $high [expr {$high + 0.17}]
    latch_rect $x0 1 li1 [expr {$kx6 - 0.08}] [expr {$kx6 + 0.25}] $high [expr {$high + 0.17}]
    latch_rect $x0 1 li1 [expr {$g7 - 0.105}] [expr {$g7 + 0.225}] $low [expr {$low + 0.17}]
    latch_rect $x0 1 li1 [expr {$kx8 - 0.08}] [expr {$kx8 + 0.25}] $low [expr {$low + 0.17}]
    latch_rect $x0 1 li1 [expr {$kr - 0.165}] [expr {$kr + 0.165}] $low [expr {$low + 0.17}]

    # ERROR: n and p contacts joined left of MERN's gate contact, in a step round the corner
    # of the clock section's p contact
    latch_rect $x0 1 li1 [expr {$g1 - 0.49}] [expr {$g1 - 0.32}] $c0 1.805
    latch_rect $x0 1 li1 [expr {$g1 - 0.46}] [expr {$g1 - 0.29}] 1.695 2.36

    # SB: up left of MHN1's gate contact to the row to MERN's gate, on up right of MW1X's
    # contact to the p contact, and the row to MHN2's gate
    set sb0 [expr {$kx3 + 0.425}]
    set sb1 [expr {$sb0 + 0.17}]
    latch_rect $x0 1 li1 [expr {$g4 - 0.51}] [expr {$g4 - 0.34}] $c0 1.595
    latch_rect $x0 1 li1 $sb0 $sb1 1.425 2.46
    latch_rect $x0 1 li1 [expr {$cpsb - 0.085}] [expr {$cpsb + 0.085}] 2.13 2.46
    latch_rect $x0 1 li1 [expr {$g1 - 0.145}] [expr {$g1 + 0.025}] 1.115 1.595
    latch_rect $x0 1 li1 [expr {$g1 - 0.145}] $sb1 1.425 1.595
    latch_rect $x0 1 li1 $sb0 [expr {$kx5 + 0.17}] 1.625 1.795
    latch_rect $x0 1 li1 $kx5 [expr {$kx5 + 0.17}] 1.545 1.875

    # S: the column right of MHN2's gate contact, the row to MHN1's gate and the row over
    # the right part to MRST's drain
    set s0 [expr {$sc - 0.085}]
    set s1 [expr {$sc + 0.085}]
    latch_rect $x0 1 li1 $s0 $s1 $c0 2.46
    latch_rect $x0 1 li1 [expr {$kx4 - 0.08}] $s1 $low [expr {$low + 0.17}]
    latch_rect $x0 1 li1 $s0 [expr {$g7 + 0.4}] 1.425 1.595
    latch_rect $x0 1 li1 [expr {$kx6 + 0.345}] [expr {$cs2 + 0.085}] 1.45 1.62
    latch_rect $x0 1 li1 [expr {$cs2 - 0.085}] [expr {$cs2 + 0.085}] $c0 1.62

    # X: the p contact's li1 down to its cut to met1, the n contact's right to its own
    set xm [expr {$kx8 + 0.38}]
    latch_rect $x0 1 li1 [expr {$cpx - 0.085}] [expr {$cpx + 0.085}] 1.825 2.46
    latch_rect $x0 1 li1 [expr {$cx - 0.165}] [expr {$xm + 0.085}] $c0 $c1

    # CLKP: down over MERN's column and in under the X contact to its gate
    set kp [expr {$g2 - 0.06}]
    latch_rect $x0 1 met1 0 [expr {$g1 + 0.115}] 2.195 2.335
    latch_rect $x0 1 met1 [expr {$g1 - 0.115}] [expr {$g1 + 0.115}] 1.05 2.335
    latch_rect $x0 1 met1 [expr {$g1 - 0.115}] [expr {$kp + 0.145}] 1.05 1.28
    hold_mcon $x0 $kp 1.165

    # CLKN: 0.145 um high where CLKP runs above it, up to its gate
    set kn [expr {$g7 - 0.015}]
    latch_rect $x0 1 met1 0 0.2 0.76 1.05
    latch_rect $x0 1 met1 0 [expr {$kn + 0.115}] 0.76 0.905
    latch_rect $x0 1 met1 [expr {$kn - 0.115}] [expr {$kn + 0.115}] 0.76 1.31
    hold_mcon $x0 $kn 1.165

    # XN: on to its gate, up beside X's drop
    set kxn [expr {$kx8 + 0.005}]
    latch_rect $x0 1 met1 0 [expr {$kxn + 0.115}] 0.385 0.615
    latch_rect $x0 1 met1 [expr {$kxn - 0.115}] [expr {$kxn + 0.115}] 0.385 1.31
    hold_mcon $x0 $kxn 1.165

    # X: both gates, the p drain and the n drain on met1
    set x3 [expr {$kx3 + 0.165}]
    set x6 [expr {$kx6 + 0.085}]
    hold_mcon $x0 $x3 1.855
    hold_mcon $x0 $x6 1.855
    hold_mcon $x0 $cpx 1.91
    hold_mcon $x0 $xm 0.53
    latch_rect $x0 1 met1 [expr {$x3 - 0.145}] [expr {$xm + 0.115}] 1.74 1.97
    latch_rect $x0 1 met1 [expr {$cpx - 0.115}] [expr {$cpx + 0.115}] 1.74 2.055
    latch_rect $x0 1 met1 [expr {$xm - 0.115}] [expr {$xm + 0.115}] 0.385 1.97

    # pins and probe labels
    track_pin ERROR 8 [expr {$x0 - 0.025}] [expr {$x0 + $cv1 - 0.26}] [expr {$x0 + $g1 - 0.405}] 2 output
    track_pin RESET 3 [expr {$x0 + $kx8 + 0.425}] [expr {$x0 + $cs2 - 0.26}] [expr {$x0 + $kr}] 3 input
    gw::net_label X [expr {$x0 + $kx6 - 0.04}] 1.855
    gw::net_label S [expr {$x0 + $sc}] 1.0

    return [expr {$x0 + $edge}]
}

set size [dict create pulse 7.35 latch 4.405 clk 1.56 hold 5.055]

# places: qlatch right of pulse where every pin finds a track
set xq [latch_place [dict get $size pulse] $size]
set xc [expr {$xq + [dict get $size latch]}]
set xh [expr {$xc + [dict get $size clk]}]

set sites [expr {int(ceil(($xh + [dict get $size hold]) / [gw::f site] - 1e-6))}]

gw::cell_begin gw_ditd_1 $sites
gw::frame
foreach {name x0 x1} [list pulse 0 [pulse_section 0 2 0.59 D 0.02] \
        qlatch $xq [latch_section $xq 0 Q] clk $xc [clk_section $xc [dict get $size clk] 0] \
        hold $xh [hold_section $xh]] {
    set width [expr {$x1 - $x0}]
    if {$name eq "qlatch"} { set name latch }
    if {abs($width - [dict get $size $name]) > 1e-6} {
        error "gw_ditd_1: $name section is $width um wide, not [dict get $size $name]"
    }
}

# XN over qlatch and clk
gw::rect met1 [expr {$xq - 0.1}] 0.385 [expr {$xh + 0.1}] 0.615

# pins: inputs, VGND VNB VPB VPWR, outputs
set reach [latch_pin_reach $xc $size]
track_pin CLK 1 {*}[dict get $reach CLK] 4 input
gw::pin D 2 1 4 input
gw::supply_pins 4 5 6 7
track_pin Q 9 {*}[dict get $reach Q] 4 output
