# sections, left to right: pulse | qlatch | clk | elatch | dyn
# P runs on met1 at 0.385..0.615 from pulse over both latches to dyn, and CLKP at 2.105..2.335
# from clk over elatch. qlatch and elatch are one drawing, elatch mirrored, so that each takes
# its data from its outer side and its clocks from clk. qlatch and elatch are placed so that Q
# and ERROR fall on the hd grid.

# chain nfets: DN [D] VGND [DN] S1, then S2 [S1] VGND [S2] S3
# chain pfets: DN [D] VPWR [DN] S1 with a width step, then S2 [S1] VPWR [S2] S3
# xor nfets: VGND [S3] XA [D] P [DN] XB [S2] VGND
# xor pfets: XU [S3] VPWR [D] XU [DN] P [S2] XU
# Met1 tracks carry DN at 0.82..1.05, D at 1.23..1.46 and S2 at 1.605..1.835 over the
# chain into the xor. P's met1 rises at the P pfet contact only to 1.425, so that S2
# crosses above it to its gate right of P.

# contact at x on a device w wide: one cut, two cuts with li1 wide in x or tall in y,
# or one cut low on a pfet for li1 that goes down
proc pulse_contact {side kind x w} {
    set x0 [expr {$x - 0.085}]
    set x1 [expr {$x + 0.085}]
    if {$side eq "n"} {
        set d0 [gw::f ndiff_y0]
        set d1 [expr {$d0 + $w}]
    } else {
        set d1 [gw::f pdiff_y1]
        set d0 [expr {$d1 - $w}]
    }
    switch "$side $kind" {
        "n one" { gw::trim n $x0 $x1 $d0 $d1 0.34 0.51 }
        "p one" { gw::trim p $x0 $x1 $d0 $d1 2.21 2.38 }
        "p wide" { gw::trim p $x0 $x1 $d0 $d1 [expr {$d1 - 0.55}] [expr {$d1 - 0.04}] x }
        "p tall" { gw::trim p $x0 $x1 $d0 $d1 [expr {$d1 - 0.55}] [expr {$d1 - 0.04}] }
        "p low" { gw::trim p $x0 $x1 $d0 $d1 [expr {$d0 + 0.04}] [expr {$d0 + 0.21}] }
        default { error "pulse_contact: $side $kind" }
    }
}

proc pulse_section {x0} {
    set L 0.15
    set LC 0.30
    set n 0.42
    set p_fast 0.64
    set p_slow 0.42
    set n0 [gw::f ndiff_y0]
    set p1 [gw::f pdiff_y1]
    set top [gw::f height]

    # columns: D inverter and S1, S2 and S3, the xor
    set half [expr {[gw::contacted_pitch $L $L] / 2.0}]
    set slow_pitch [gw::contacted_pitch $LC $LC]
    set slow_half [expr {$slow_pitch / 2.0}]
    set g0 [expr {$x0 + 0.505}]
    set g1 [expr {$g0 + [gw::step_pitch $L $LC]}]
    set c0 [expr {$g0 - $half}]
    set c2 [expr {$g1 + $slow_half}]
    set h0 [expr {$g1 + [gw::break_pitch $LC $LC]}]
    set h1 [expr {$h0 + $slow_pitch}]
    set d0 [expr {$h0 - $slow_half}]
    set d1 [expr {$h0 + $slow_half}]
    set d2 [expr {$h1 + $slow_half}]
    set k0 [expr {$h1 + [gw::break_pitch $LC $L]}]
    set k1 [expr {$k0 + 2 * $half}]
    set k2 [expr {$k1 + 2 * $half}]
    set k3 [expr {$k2 + 2 * $half}]
    foreach i {0 1 2 3 4} { set e$i [expr {$k0 - $half + 2 * $half * $i}] }
    set x1 [expr {$k3 + $L / 2.0 + 0.29 + 0.14}]

    # devices
    gw::nfet MDNN $g0 $n $L
    gw::pfet MDNP $g0 $p_fast $L
    gw::nfet MS1N $g1 $n $LC
    gw::pfet MS1P $g1 $p_slow $LC
    gw::step p $g0 $L $p_fast $g1 $LC $p_slow
    foreach {name x} [list S2 $h0 S3 $h1] {
        gw::nfet M${name}N $x $n $LC
        gw::pfet M${name}P $x $p_slow $LC
    }
    foreach {suffix x} [list 2 $k0 1 $k1 4 $k2 3 $k3] {
        gw::nfet MXN$suffix $x $n $L
        gw::pfet MXP$suffix $x $p_fast $L
    }

    # contacts
    set c1a [expr {$g0 + $L / 2.0 + [gw::r licon_gate]}]
    set c1b [expr {$g1 - $LC / 2.0 - [gw::r licon_gate]}]
    gw::trim n $c1a $c1b $n0 [expr {$n0 + $n}] 0.34 0.51
    foreach x [list $c0 $c2 $d0 $d1 $d2 $e0 $e2 $e4] { pulse_contact n one $x $n }
    pulse_contact p wide $c0 $p_fast
    foreach x [list $c2 $d0 $d1 $d2] { pulse_contact p one $x $p_slow }
    foreach x [list $e0 $e2 $e4] { pulse_contact p wide $x $p_fast }
    pulse_contact p tall $e1 $p_fast
    pulse_contact p low $e3 $p_fast
    foreach x [list $e1 $e3] {
        gw::uncontact n [expr {$x - $half + $L / 2.0}] [expr {$x + $half - $L / 2.0}] $n0 [expr {$n0 + $n}]
    }

    # rails
    gw::rect li1 $c1a 0 $c1b 0.30
    gw::rect li1 $c1a 2.40 $c1b $top
    foreach x [list $d1 $e0 $e4] { gw::rect li1 [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.30 }
    foreach x [list $d1 $e1] { gw::rect li1 [expr {$x - 0.085}] 2.40 [expr {$x + 0.085}] $top }

    # gate lines
    gw::gate_line $g0 $L [expr {$n0 + $n}] [expr {$p1 - $p_fast}]
    foreach x [list $g1 $h0 $h1] { gw::gate_line $x $LC [expr {$n0 + $n}] [expr {$p1 - $p_slow}] }
    foreach x [list $k0 $k1 $k2 $k3] { gw::gate_line $x $L [expr {$n0 + $n}] [expr {$p1 - $p_fast}] }

    # heights: lane L, the chain's S1 row, the xor's upper gate row, the chain's upper lane
    set ha 0.85
    set hb 1.195
    set hx 1.26
    set hc 1.54

    # gate contacts
    gw::pad $g0 $L [expr {$g0 - 0.085}] $hx x
    gw::pad $g1 $LC [expr {$g1 - 0.135}] $ha y
    gw::pad $h0 $LC [expr {$h0 - 0.085}] $hb x
    gw::pad $h1 $LC [expr {$h1 - 0.17}] $hb y
    gw::pad $k0 $L [expr {$k0 - 0.21}] $ha x
    gw::pad $k1 $L [expr {$k1 - 0.10}] $hx x
    gw::pad $k2 $L [expr {$k2 - 0.07}] $ha x
    gw::pad $k3 $L [expr {$e3 + 0.34}] $hx x

    # DN: n and p joined on met1 at the left edge, on met1 to MS1's gate and into the xor,
    # then on lane L to the right edge
    gw::mcon $c0 0.50
    gw::mcon $c0 2.22
    gw::rect met1 [expr {$c0 - 0.145}] 0.385 [expr {$c0 + 0.145}] 2.335
    gw::mcon [expr {$g1 - 0.05}] [expr {$ha + 0.085}]
    set dn_x [expr {$k0 + 0.30}]
    gw::rect li1 [expr {$dn_x - 0.085}] $ha $x1 [expr {$ha + 0.17}]
    gw::mcon $dn_x [expr {$ha + 0.085}]
    gw::mcon [expr {$dn_x + 0.36}] [expr {$ha + 0.085}]
    gw::rect met1 [expr {$c0 - 0.115}] 0.82 [expr {$dn_x + 0.505}] 1.05

    # D: the pin stub and a cut to met1, down into the xor on its upper row
    set pin_x [expr {$x0 + 0.69}]
    set d_x [expr {$g0 + 0.25}]
    gw::rect li1 [expr {$g0 - 0.165}] $hx [expr {$d_x + 0.085}] [expr {$hx + 0.17}]
    gw::rect li1 [expr {$pin_x - 0.085}] $hx [expr {$pin_x + 0.085}] 1.615
    gw::mcon $d_x [expr {$hx + 0.085}]
    set dx0 [expr {$d2 + 0.345}]
    set dx1 [expr {$dx0 + 0.36}]
    gw::rect li1 [expr {$dx0 - 0.085}] $hx [expr {$k1 - 0.10}] [expr {$hx + 0.17}]
    gw::mcon $dx0 [expr {$hx + 0.085}]
    gw::mcon $dx1 [expr {$hx + 0.085}]
    gw::rect met1 [expr {$d_x - 0.145}] [expr {$hx - 0.03}] [expr {$dx1 + 0.145}] [expr {$hx + 0.20}]

    # S1: output column, then its row to MS2's gate
    gw::rect li1 [expr {$c2 - 0.085}] 0.26 [expr {$c2 + 0.085}] 2.46
    gw::rect li1 [expr {$c2 - 0.085}] $hb [expr {$h0 - 0.085}] [expr {$hb + 0.17}]

    # S2: n up to lane L and p down to the upper lane, both to MS3's gate, which joins them
    # and lets S1 pass between, and two cuts to the met1 track into the xor
    gw::rect li1 [expr {$d0 - 0.085}] 0.26 [expr {$d0 + 0.085}] [expr {$ha + 0.17}]
    gw::rect li1 [expr {$d0 - 0.085}] $hc [expr {$d0 + 0.085}] 2.46
    gw::rect li1 [expr {$d0 - 0.085}] $ha $h1 [expr {$ha + 0.17}]
    gw::rect li1 [expr {$d0 - 0.085}] $hc $h1 [expr {$hc + 0.17}]
    gw::rect li1 [expr {$h1 - 0.17}] $ha $h1 [expr {$hc + 0.17}]
    gw::mcon $d0 1.72
    gw::mcon $d0 2.08
    set s2_x [expr {$e3 + 0.375}]
    gw::rect met1 [expr {$d0 - 0.145}] 1.605 [expr {$d0 + 0.145}] 2.195
    gw::rect met1 [expr {$d0 - 0.145}] 1.605 [expr {$s2_x + 0.115}] 1.835
    gw::rect met1 [expr {$s2_x - 0.115}] [expr {$hx + 0.085 - 0.145}] [expr {$s2_x + 0.115}] 1.835
    gw::mcon $s2_x [expr {$hx + 0.085}]

    # S3: output column, then lane L to the xor
    gw::rect li1 [expr {$d2 - 0.085}] 0.26 [expr {$d2 + 0.085}] 2.46
    gw::rect li1 [expr {$d2 - 0.085}] $ha [expr {$k0 - 0.21}] [expr {$ha + 0.17}]

    # XU on met1 over the pfets
    gw::m1_track 2.22 [list $e0 $e2 $e4]

    # P: the nfet drain on met1 to the right edge, the pfet drain down on li1 and met1
    gw::mcon $e2 0.50
    gw::rect met1 [expr {$e2 - 0.145}] 0.385 $x1 0.615
    gw::rect li1 [expr {$e3 - 0.085}] $hb [expr {$e3 + 0.085}] 2.135
    gw::mcon $e3 [expr {$hb + 0.085}]
    gw::rect met1 [expr {$e3 - 0.115}] 0.385 [expr {$e3 + 0.115}] [expr {$hb + 0.23}]

    return $x1
}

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

# clock inverters: n  CLKP [CLKN] VGND [CLK] CLKN, the same over them in p
proc clk_section {x0 width} {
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

    # CLK from its gate to the right latch
    gw::mcon [expr {$x1 - 0.125}] 1.48
    gw::rect met1 [expr {$x1 - 0.27}] 1.365 [expr {$x1 + 0.02}] 1.595
    gw::rect met1 $x1 1.365 [expr {$x0 + $width}] 1.505

    return [expr {$x0 + $width}]
}

# nfets: VGND [CLKP] F [P] K [KB] FK [CLKP] VGND [K] KB, a width step at K
# pfets: VPWR [KB] K [CLKP] VPWR [K] KB from MKP on, none under MFOOT and MP
# K runs on lane L from the left edge under every gate to the inverter's gate, and MKP's
# drain reaches it on met1. KB runs on li1 above the lane from the keeper's gate to the
# inverter's drains, the n drain joining on met1. CLKP drops from its met1 track to both
# gates, and MFOOT's gate turns left under the lane to its contact at the edge, so that
# P's gate contact can sit left of MP.

# Series node without a contact between gates ga and gb. At this pitch each gencell's
# contact overlaps the other gate, so both gates are painted again with the device type
# unlocked, as the kit's generator does.
proc dyn_series {ga gb l w} {
    set n0 [gw::f ndiff_y0]
    set h [expr {$l / 2.0}]
    gw::uncontact n [expr {$ga - $h}] [expr {$gb + $h}] $n0 [expr {$n0 + $w}]
    tech unlock scnfet
    foreach g [list $ga $gb] {
        gw::rect scnfet [expr {$g - $h}] $n0 [expr {$g + $h}] [expr {$n0 + $w}]
    }
    tech revert
}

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
    dyn_series $g0 $g1 $L $wide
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
    if {$i eq ""} { error "gw_tdtb_1: no hd track for $name from $lo to $hi" }
    set x [expr {[gw::f grid_x0] + $i * [gw::f site]}]
    set y [expr {[gw::f grid_y0] + $j * [gw::f grid_dy]}]
    set x0 [expr {max($lo, min($x, $xc) - 0.085)}]
    set x1 [expr {min($hi, max($x, $xc) + 0.085)}]
    gw::rect li1 $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    gw::pin $name $number $i $j $direction
}

# reach of the pins' li1 around clk at xc: Q from its join to 0.175 um short of CLKP's join,
# CLK from 0.175 um past CLKP's join to its gate contact, ERROR from 0.175 um past CLKN's join
# to its own
proc pin_reach {xc size} {
    set columns [clk_columns $xc [dict get $size clk]]
    dict with columns {}
    set edge [expr {0.085 + 0.175}]
    set q [expr {$xc - [dict get $size latch] + [latch_output]}]
    set error [expr {$xc + [dict get $size clk] + [dict get $size latch] - [latch_output]}]
    return [dict create \
        Q [list [expr {$q - 0.085}] [expr {$kp - $edge}] $q] \
        CLK [list [expr {$kp + $edge}] [expr {$x1 - 0.04}] [expr {$x1 - 0.125}]] \
        ERROR [list [expr {$kn + $edge}] [expr {$error + 0.085}] $error]]
}

# places: qlatch moves right of pulse, by grid steps of 0.005 um, until every pin finds a track
set xq [dict get $size pulse]
while {1} {
    set xc [expr {$xq + [dict get $size latch]}]
    set found 1
    dict for {name reach} [pin_reach $xc $size] {
        if {[track_in {*}[lrange $reach 0 1]] eq ""} { set found 0 }
    }
    if {$found} { break }
    set xq [expr {$xq + 0.005}]
}
set xe [expr {$xc + [dict get $size clk]}]
set xd [expr {$xe + [dict get $size latch]}]
set sites [expr {int(ceil(($xd + [dict get $size dyn]) / [gw::f site] - 1e-6))}]

gw::cell_begin gw_tdtb_1 $sites
gw::frame
foreach {name x0 x1} [list pulse 0 [pulse_section 0] \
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
set reach [pin_reach $xc $size]
track_pin CLK 1 {*}[dict get $reach CLK] 4 input
gw::pin D 2 1 4 input
gw::supply_pins 3 4 5 6
track_pin ERROR 7 {*}[dict get $reach ERROR] 4 output
track_pin Q 8 {*}[dict get $reach Q] 4 output
gw::net_label P [expr {$xd + 0.81}] 1.60
