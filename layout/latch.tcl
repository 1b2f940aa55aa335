# latch: n  VGND [D] . [CKA] M [CKB] . [FB] VGND [MI] N  |  VGND [OUT] Q
#        p  VPWR [D] . [CKA] M [CKB] . [FB] VPWR [MI] N  |  VPWR [OUT] Q
# CKA is n CLKP (CLK) under p CLKN, and CKB is n CLKN under p CLKP (CLK). The n gate of CKA runs
# on in poly over M to the p gate of CKB, and CLKN joins the other two gates on met1 over M's join.

# x of a latch offset: from the left edge, or from the right edge when mirrored
proc latch_x {origin dir d} { return [expr {$origin + $dir * $d}] }

proc latch_rect {origin dir layer da db y0 y1} {
    set a [latch_x $origin $dir $da]
    set b [latch_x $origin $dir $db]
    gw::rect $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}

# gate contact with its licon centred at offset d, height y0
proc latch_pad {origin dir xg d y0 enc} {
    set cx [expr {[latch_x $origin $dir $d] - 0.085}]
    return [gw::pad $xg 0.15 $cx $y0 $enc]
}

# series node with no contact between the gate edges ga and gb
proc latch_bare {origin dir side ga gb d0 d1} {
    set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set a [latch_x $origin $dir $ga]
    set b [latch_x $origin $dir $gb]
    gw::box [expr {min($a, $b)}] [expr {$d0 - 0.02}] [expr {max($a, $b)}] [expr {$d1 + 0.02}]
    erase li1
    erase $cont
    gw::rect $diff [expr {min($a, $b)}] $d0 [expr {max($a, $b)}] $d1
}

# Contact at offset d: n or p, licon from y0 to y1, li1 enclosure x or y. Everything between
# the gate edges ga and gb is cleared first, because gencell draws a contact beside every gate.
proc latch_contact {origin dir side ga gb d0 d1 d y0 y1 enc} {
    latch_bare $origin $dir $side $ga $gb $d0 $d1
    set cont [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set c [latch_x $origin $dir $d]
    gw::rect $cont [expr {$c - 0.085}] $y0 [expr {$c + 0.085}] $y1
    switch $enc {
        x { gw::rect li1 [expr {$c - 0.165}] $y0 [expr {$c + 0.165}] $y1 }
        y { gw::rect li1 [expr {$c - 0.085}] [expr {$y0 - 0.08}] [expr {$c + 0.085}] [expr {$y1 + 0.08}] }
        none {}
    }
}

# offset of the output's join from the latch's data edge
proc latch_output {} { return 4.12 }

# One latch, 4.405 um wide, data in from the left (from the right when mirrored), clocks from
# the other side. prefix names the devices, net labels come from the caller.
proc latch_section {x0 mirror prefix} {
    set width 4.405
    if {$mirror} {
        set o [expr {$x0 + $width}]
        set dir -1
    } else {
        set o $x0
        set dir 1
    }
    set L 0.15
    set n0 [gw::f ndiff_y0]
    set p1 [gw::f pdiff_y1]
    set nt [expr {$n0 + 0.42}]
    set pb [expr {$p1 - 0.42}]

    # columns
    set dD 0.505
    set dA 1.055
    set dM 1.275
    set dB 1.495
    set dF 2.345
    set dR 2.62
    set dI 2.895
    set dN 3.115
    set dO 3.90
    set dV 3.68
    set dQ [latch_output]
    foreach name {D A M B F R I N O V Q} {
        set x$name [latch_x $o $dir [set d$name]]
    }

    # devices
    foreach {name x} [list D $xD A $xA B $xB F $xF I $xI] {
        gw::nfet ${prefix}N$name $x 0.42 $L
        gw::pfet ${prefix}P$name $x 0.42 $L
    }
    gw::nfet ${prefix}NO $xO 0.65 $L
    gw::pfet ${prefix}PO $xO 0.88 $L

    # diffusion nodes
    set half 0.075
    foreach side {n p} d0 [list $n0 $pb] d1 [list $nt $p1] {
        latch_bare $o $dir $side [expr {$dD + $half}] [expr {$dA - $half}] $d0 $d1
        latch_bare $o $dir $side [expr {$dB + $half}] [expr {$dF - $half}] $d0 $d1
    }
    set nrail {0.295 0.465}
    set njoin {0.355 0.525}
    set prail {2.255 2.425}
    set pjoin {2.195 2.365}
    latch_contact $o $dir n [expr {$dD - 0.365}] [expr {$dD - $half}] $n0 $nt [expr {$dD - 0.22}] {*}$nrail y
    latch_contact $o $dir p [expr {$dD - 0.365}] [expr {$dD - $half}] $pb $p1 [expr {$dD - 0.22}] {*}$prail y
    latch_contact $o $dir n [expr {$dA + $half}] [expr {$dB - $half}] $n0 $nt $dM {*}$njoin y
    latch_contact $o $dir p [expr {$dA + $half}] [expr {$dB - $half}] $pb $p1 $dM {*}$pjoin y
    latch_contact $o $dir n [expr {$dF + $half}] [expr {$dI - $half}] $n0 $nt $dR {*}$nrail y
    latch_contact $o $dir p [expr {$dF + $half}] [expr {$dI - $half}] $pb $p1 $dR {*}$prail y
    latch_contact $o $dir n [expr {$dI + $half}] [expr {$dI + 0.365}] $n0 $nt $dN {*}$njoin y
    latch_contact $o $dir p [expr {$dI + $half}] [expr {$dI + 0.365}] $pb $p1 $dN {*}$pjoin y
    latch_contact $o $dir n [expr {$dO - 0.365}] [expr {$dO - $half}] $n0 [expr {$n0 + 0.65}] $dV {*}$nrail y
    latch_contact $o $dir p [expr {$dO - 0.365}] [expr {$dO - $half}] [expr {$p1 - 0.88}] $p1 $dV 1.665 2.175 y
    latch_contact $o $dir n [expr {$dO + $half}] [expr {$dO + 0.365}] $n0 [expr {$n0 + 0.65}] $dQ 0.295 0.805 none
    latch_contact $o $dir p [expr {$dO + $half}] [expr {$dO + 0.365}] [expr {$p1 - 0.88}] $p1 $dQ 1.665 2.365 y

    # rails
    foreach d [list [expr {$dD - 0.22}] $dR $dV] {
        latch_rect $o $dir li1 [expr {$d - 0.085}] [expr {$d + 0.085}] 0 0.30
    }
    foreach d [list [expr {$dD - 0.22}] $dR] {
        latch_rect $o $dir li1 [expr {$d - 0.085}] [expr {$d + 0.085}] 2.40 [gw::f height]
    }
    latch_rect $o $dir li1 [expr {$dV - 0.085}] [expr {$dV + 0.085}] 2.20 [gw::f height]

    # joins: M, N and Q on li1 through the band
    foreach d [list $dM $dN] {
        latch_rect $o $dir li1 [expr {$d - 0.085}] [expr {$d + 0.085}] 0.275 2.445
    }
    latch_rect $o $dir li1 [expr {$dQ - 0.165}] [expr {$dQ + 0.165}] 0.295 0.465
    latch_rect $o $dir li1 [expr {$dQ - 0.085}] [expr {$dQ + 0.085}] 0.295 2.445

    # gate lines of the columns that share one net
    foreach x [list $xD $xF $xI] { gw::gate_line $x $L $nt $pb }
    gw::gate_line $xO $L [expr {$n0 + 0.65}] [expr {$p1 - 0.88}]

    # CKA n, the jog over M and CKB p: one poly net
    set jog0 1.095
    set jog1 1.245
    gw::gate_line $xA $L $nt $jog1
    latch_rect $o $dir poly [expr {$dA - $half}] [expr {$dB + $half}] $jog0 $jog1
    gw::gate_line $xB $L $jog0 $pb

    # CKB n: a link at the diffusion's endcap out to its contact beside the jog, clear of it
    latch_rect $o $dir poly [expr {$dB - $half}] [expr {$dB + 0.56}] 0.73 0.88
    set c [latch_x $o $dir [expr {$dB + 0.425}]]
    latch_pad $o $dir $c [expr {$dB + 0.425}] 0.85 y

    # CKA p: down to its contact over the jog, beside M's join
    gw::gate_line $xA $L 1.46 $pb
    latch_pad $o $dir $xA [expr {$dA - 0.125}] 1.54 y

    # contacts of the other gates
    latch_pad $o $dir $xB [expr {$dB + 0.125}] 1.395 y
    latch_pad $o $dir $xD $dD 0.85 x
    latch_pad $o $dir $xF [expr {$dF + 0.06}] 0.85 x
    latch_pad $o $dir $xI [expr {$dI - 0.125}] 1.655 y
    latch_pad $o $dir $xO [expr {$dO - 0.125}] 1.08 y

    # D in on lane L from the section edge
    latch_rect $o $dir li1 0 [expr {$dD + 0.165}] 0.85 1.02

    # M on the high lane to the inverter's gate
    latch_rect $o $dir li1 $dM [expr {$dI - 0.04}] 1.82 1.99

    # N on lane L to the feedback gate and the output's gate
    latch_rect $o $dir li1 [expr {$dF - 0.105}] [expr {$dO - 0.04}] 0.85 1.02

    # CLKN on met1: down from CKA p's contact to the low track, over M's join to CKB n and on
    set c [latch_x $o $dir [expr {$dA - 0.125}]]
    gw::mcon $c 1.625
    latch_rect $o $dir met1 [expr {$dA - 0.24}] [expr {$dA - 0.01}] 0.82 1.77
    latch_rect $o $dir met1 [expr {$dA - 0.24}] $width 0.82 1.05
    gw::mcon [latch_x $o $dir [expr {$dB + 0.425}]] 0.935

    # CLKP (CLK) on met1 from CKB p's contact
    # Past the contact the track is 0.14 um high, which leaves the router room for a cut on
    # the output's join between it and the track above.
    gw::mcon [latch_x $o $dir [expr {$dB + 0.125}]] 1.48
    latch_rect $o $dir met1 [expr {$dB - 0.02}] [expr {$dB + 0.27}] 1.365 1.595
    latch_rect $o $dir met1 [expr {$dB + 0.27}] $width 1.365 1.505

    return [expr {$x0 + $width}]
}

# columns of the clock inverters: gates x2 (CLKN) and x1 (CLK), output joins kp and kn
proc clk_columns {x0 width} {
    set x2 [expr {$x0 + $width - 1.055}]
    set x1 [expr {$x2 + 0.55}]
    return [dict create x2 $x2 x1 $x1 kp [expr {$x2 - 0.22}] kn [expr {$x1 + 0.22}]]
}

# Clock inverters: n  CLKP [CLKN] VGND [CLK] CLKN, the same over them in p. clk_out 0 leaves
# out CLK's met1 to the right, for a cell with no latch there.
proc clk_section {x0 width {clk_out 1}} {
    set L 0.15
    set n0 [gw::f ndiff_y0]
    set p1 [gw::f pdiff_y1]
    set columns [clk_columns $x0 $width]
    dict with columns {}
    set kg [expr {$x2 + 0.275}]
    gw::nfet CKPN $x2 0.42 $L
    gw::pfet CKPP $x2 0.64 $L
    gw::nfet CKNN $x1 0.42 $L
    gw::pfet CKNP $x1 0.64 $L
    set nt [expr {$n0 + 0.42}]
    set pb [expr {$p1 - 0.64}]

    # contacts: the outputs join on li1, the rail contacts cut back from the lanes
    foreach x [list $kp $kn] g [list [expr {$x2 - 0.365}] [expr {$x1 + 0.075}]] {
        latch_contact $g 1 n 0 0.29 $n0 $nt [expr {$x - $g}] 0.355 0.525 y
        latch_contact $g 1 p 0 0.29 $pb $p1 [expr {$x - $g}] 1.905 2.415 x
        gw::rect li1 [expr {$x - 0.085}] 0.275 [expr {$x + 0.085}] 2.415
    }
    latch_contact $x2 1 n 0.075 0.475 $n0 $nt 0.275 0.295 0.465 y
    latch_contact $x2 1 p 0.075 0.475 $pb $p1 0.275 1.905 2.415 y
    gw::rect li1 [expr {$kg - 0.085}] 0 [expr {$kg + 0.085}] 0.30
    gw::rect li1 [expr {$kg - 0.085}] 2.40 [expr {$kg + 0.085}] [gw::f height]

    # gates
    gw::gate_line $x2 $L $nt $pb
    gw::gate_line $x1 $L $nt $pb
    set li_clkn [gw::pad $x2 $L [expr {$x2 + 0.04}] 0.85 y]
    gw::pad $x1 $L [expr {$x1 - 0.21}] 1.395 y

    # CLKN to its gate on lane L, and on met1 both ways
    gw::rect li1 [lindex $li_clkn 0] 0.85 [expr {$kn + 0.085}] 1.02
    gw::mcon $kn 0.935
    gw::mcon [expr {$kn - 0.36}] 0.935
    gw::rect met1 $x0 0.82 [expr {$x0 + $width}] 1.05

    # CLKP on met1 to the left latch, and up to the track over the right latch
    gw::mcon $kp 1.48
    gw::rect met1 $x0 1.365 [expr {$kp + 0.145}] 1.595
    gw::mcon $kp 2.22
    gw::rect met1 [expr {$kp - 0.145}] 2.105 [expr {$kp + 0.145}] 2.335
    gw::rect met1 $kp 2.195 [expr {$x0 + $width}] 2.335

    # CLK from its gate to the right latch, where there is one
    if {$clk_out} {
        gw::mcon [expr {$x1 - 0.125}] 1.48
        gw::rect met1 [expr {$x1 - 0.27}] 1.365 [expr {$x1 + 0.02}] 1.595
        gw::rect met1 $x1 1.365 [expr {$x0 + $width}] 1.505
    }

    return [expr {$x0 + $width}]
}

# first hd track whose crossing lies on li1 from lo to hi, or none
proc track_in {lo hi} {
    set i [expr {int(ceil(($lo + 0.005 - [gw::f grid_x0]) / [gw::f site] - 1e-6))}]
    set x [expr {[gw::f grid_x0] + $i * [gw::f site]}]
    if {$x > $hi - 0.005 + 1e-6} { return {} }
    return $i
}

# Pin on li1 from its net's shape at xc to an hd track, the li1 kept within lo and hi, where
# the spacing to the next shapes ends. The track may lie near the li1's end.
proc track_pin {name number lo hi xc j direction} {
    set i [track_in $lo $hi]
    if {$i eq ""} { error "no hd track for $name from $lo to $hi" }
    set x [expr {[gw::f grid_x0] + $i * [gw::f site]}]
    set y [expr {[gw::f grid_y0] + $j * [gw::f grid_dy]}]
    set x0 [expr {max($lo, min($x, $xc) - 0.085)}]
    set x1 [expr {min($hi, max($x, $xc) + 0.085)}]
    gw::rect li1 $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    gw::pin $name $number $i $j $direction
}

# Reach of the pins' li1 around clk at xc, after a latch of size's width: Q from its join to
# 0.175 um short of CLKP's join, CLK from 0.175 um past CLKP's join to its gate contact. With
# mirrored, ERROR of a mirrored latch right of clk, from 0.175 um past CLKN's join to its own.
proc latch_pin_reach {xc size {mirrored 0}} {
    set columns [clk_columns $xc [dict get $size clk]]
    dict with columns {}
    set edge [expr {0.085 + 0.175}]
    set q [expr {$xc - [dict get $size latch] + [latch_output]}]
    set reach [dict create \
        Q [list [expr {$q - 0.085}] [expr {$kp - $edge}] $q] \
        CLK [list [expr {$kp + $edge}] [expr {$x1 - 0.04}] [expr {$x1 - 0.125}]]]
    if {$mirrored} {
        set error [expr {$xc + [dict get $size clk] + [dict get $size latch] - [latch_output]}]
        dict set reach ERROR [list [expr {$kn + $edge}] [expr {$error + 0.085}] $error]
    }
    return $reach
}

# first latch place at or right of x, by grid steps of 0.005 um, where each pin finds a track
proc latch_place {x size {mirrored 0}} {
    while {1} {
        set found 1
        dict for {name reach} [latch_pin_reach [expr {$x + [dict get $size latch]}] $size $mirrored] {
            if {[track_in {*}[lrange $reach 0 1]] eq ""} { set found 0 }
        }
        if {$found} { return $x }
        set x [expr {$x + 0.005}]
    }
}
