# Transition pulse generator: an inverter DN of D, a chain of long-channel inverter pairs and
# an AOI22 whose output Y pulses on each D edge until the chain catches up. With the chain
# driven by DN, Y rests low and pulses high. Driven by D, it rests high and pulses low.
#   chain nfets: DN [D] VGND [IN] S1, then S2 [S1] VGND [S2] S3, and on for each pair
#   chain pfets: the same, with a width step after DN
#   aoi nfets: VGND [SL] YA [D] Y [DN] YB [SM] VGND
#   aoi pfets: YU [SL] VPWR [D] YU [DN] Y [SM] YU
# IN, the chain's input, is DN or D. SL is the last stage and SM the one before it. Met1
# tracks carry DN at 0.82..1.05, D at 1.23..1.46 and SM at 1.605..1.835 over the chain into
# the aoi. Y's met1 rises at the Y pfet contact only to 1.425, so that SM crosses above it to
# its gate right of Y. Y leaves on met1 at 0.385..0.615 to the right edge, and DN on lane L.

# Pulse generator from x0 with pairs chain pairs after S1, chain pfets p_slow wide, chain
# input input (DN or D), and island ends end um short of the frame's break pitch. Returns
# the right edge. A chain pfet of 0.59 um or more has room for two cuts where its li1 can
# grow, so its VPWR contacts and the step after DN get two.
# An island end of 0.04 um past single cuts that have 0.06 um or more above and below is
# legal (licon.5a, 5c), which is end = 0.02.
proc pulse_section {x0 pairs p_slow input end} {
    set L 0.15
    set LC 0.30
    set n 0.42
    set p_fast 0.64
    set n0 [gw::f ndiff_y0]
    set p1 [gw::f pdiff_y1]
    set top [gw::f height]
    set two [expr {$p_slow >= 0.59 - 1e-6}]
    if {$input ni {DN D}} { error "pulse_section: input is DN or D, not $input" }
    if {$pairs < 1} { error "pulse_section: at least one pair after S1" }

    # columns: D inverter and S1, the pairs (xa xb, contacts ca cv cb), the aoi
    set half [expr {[gw::contacted_pitch $L $L] / 2.0}]
    set slow_pitch [gw::contacted_pitch $LC $LC]
    set slow_half [expr {$slow_pitch / 2.0}]
    set g0 [expr {$x0 + 0.505}]
    set g1 [expr {$g0 + [gw::step_pitch $L $LC]}]
    set c0 [expr {$g0 - $half}]
    set c2 [expr {$g1 + $slow_half}]
    set pair_list {}
    set x $g1
    for {set i 0} {$i < $pairs} {incr i} {
        set xa [expr {$x + [gw::break_pitch $LC $LC] - 2 * $end}]
        set xb [expr {$xa + $slow_pitch}]
        lappend pair_list [list $xa $xb [expr {$xa - $slow_half}] [expr {$xa + $slow_half}] [expr {$xb + $slow_half}]]
        set x $xb
    }
    lassign [lindex $pair_list end] last_a last_b last_ca last_cv last_cb
    set k0 [expr {$last_b + [gw::break_pitch $LC $L] - $end}]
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
    set stage 1
    foreach pair $pair_list {
        lassign $pair xa xb
        foreach x [list $xa $xb] {
            incr stage
            gw::nfet MS${stage}N $x $n $LC
            gw::pfet MS${stage}P $x $p_slow $LC
        }
    }
    foreach {suffix x} [list 2 $k0 1 $k1 4 $k2 3 $k3] {
        gw::nfet MXN$suffix $x $n $L
        gw::pfet MXP$suffix $x $p_fast $L
    }

    # contacts
    set c1a [expr {$g0 + $L / 2.0 + [gw::r licon_gate]}]
    set c1b [expr {$g1 - $LC / 2.0 - [gw::r licon_gate]}]
    gw::trim n $c1a $c1b $n0 [expr {$n0 + $n}] 0.34 0.51
    if {$two} {
        gw::trim p $c1a $c1b [expr {$p1 - $p_slow}] $p1 [expr {$p1 - 0.55}] [expr {$p1 - 0.04}]
    }
    set chain [list $c0 $c2]
    foreach pair $pair_list { lappend chain {*}[lrange $pair 2 4] }
    foreach x [list {*}$chain $e0 $e2 $e4] { gw::contact n one $x $n }
    gw::contact p wide $c0 $p_fast
    gw::contact p one $c2 $p_slow
    foreach pair $pair_list {
        lassign $pair xa xb ca cv cb
        gw::contact p one $ca $p_slow
        gw::contact p [expr {$two ? "wide" : "one"}] $cv $p_slow
        gw::contact p one $cb $p_slow
    }
    foreach x [list $e0 $e2 $e4] { gw::contact p wide $x $p_fast }
    gw::contact p tall $e1 $p_fast
    gw::contact p low $e3 $p_fast
    foreach x [list $e1 $e3] {
        gw::uncontact n [expr {$x - $half + $L / 2.0}] [expr {$x + $half - $L / 2.0}] $n0 [expr {$n0 + $n}]
    }

    # island ends cut back
    if {$end > 0} {
        set reach [expr {$LC / 2.0 + 0.29}]
        set ends [list $g1 1]
        foreach pair $pair_list { lappend ends [lindex $pair 0] -1 [lindex $pair 1] 1 }
        foreach {x dir} $ends {
            set outer [expr {$x + $dir * $reach}]
            set inner [expr {$outer - $dir * $end}]
            foreach {diff y0 y1} [list ndiff $n0 [expr {$n0 + $n}] pdiff [expr {$p1 - $p_slow}] $p1] {
                gw::box [expr {min($inner, $outer)}] $y0 [expr {max($inner, $outer)}] $y1
                erase $diff
            }
        }
    }

    # rails
    gw::rect li1 $c1a 0 $c1b 0.30
    gw::rect li1 $c1a 2.40 $c1b $top
    set vgnd [list $e0 $e4]
    set vpwr [list $e1]
    foreach pair [lreverse $pair_list] {
        set vgnd [linsert $vgnd 0 [lindex $pair 3]]
        set vpwr [linsert $vpwr 0 [lindex $pair 3]]
    }
    foreach x $vgnd { gw::rect li1 [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.30 }
    foreach x $vpwr { gw::rect li1 [expr {$x - 0.085}] 2.40 [expr {$x + 0.085}] $top }

    # gate lines
    gw::gate_line $g0 $L [expr {$n0 + $n}] [expr {$p1 - $p_fast}]
    set slow [list $g1]
    foreach pair $pair_list { lappend slow {*}[lrange $pair 0 1] }
    foreach x $slow { gw::gate_line $x $LC [expr {$n0 + $n}] [expr {$p1 - $p_slow}] }
    foreach x [list $k0 $k1 $k2 $k3] { gw::gate_line $x $L [expr {$n0 + $n}] [expr {$p1 - $p_fast}] }

    # heights: lane L, the rows into each pair, the aoi's upper gate row, the upper lane U
    set ha 0.85
    set hb 1.195
    set hx 1.26
    set hc 1.54

    # gate contacts
    gw::pad $g0 $L [expr {$g0 - 0.085}] $hx x
    gw::pad $g1 $LC [expr {$g1 - 0.135}] [expr {$input eq "DN" ? $ha : $hx}] y
    foreach pair $pair_list {
        lassign $pair xa xb
        gw::pad $xa $LC [expr {$xa - 0.085}] $hb x
        gw::pad $xb $LC [expr {$xb - 0.17}] $hb y
    }
    gw::pad $k0 $L [expr {$k0 - 0.21}] $ha x
    gw::pad $k1 $L [expr {$k1 - 0.10}] $hx x
    gw::pad $k2 $L [expr {$k2 - 0.07}] $ha x
    gw::pad $k3 $L [expr {$e3 + 0.34}] $hx x

    # DN: n and p joined on met1 at the left edge, on met1 into the aoi, then on lane L to
    # the right edge
    gw::mcon $c0 0.50
    gw::mcon $c0 2.22
    gw::rect met1 [expr {$c0 - 0.145}] 0.385 [expr {$c0 + 0.145}] 2.335
    if {$input eq "DN"} { gw::mcon [expr {$g1 - 0.05}] [expr {$ha + 0.085}] }
    set dn_x [expr {$k0 + 0.30}]
    gw::rect li1 [expr {$dn_x - 0.085}] $ha $x1 [expr {$ha + 0.17}]
    gw::mcon $dn_x [expr {$ha + 0.085}]
    gw::mcon [expr {$dn_x + 0.36}] [expr {$ha + 0.085}]
    gw::rect met1 [expr {$c0 - 0.115}] 0.82 [expr {$dn_x + 0.505}] 1.05

    # D: the pin stub and a cut to met1, down into the aoi on its upper row, and on li1 to
    # S1's gate where it drives the chain
    set pin_x [expr {$x0 + 0.69}]
    set d_x [expr {$g0 + 0.25}]
    if {$input eq "D"} {
        gw::rect li1 [expr {$g0 - 0.165}] $hx [expr {$g1 + 0.035}] [expr {$hx + 0.17}]
        gw::rect li1 [expr {$pin_x - 0.085}] $hx [expr {$g1 + 0.035}] [expr {$hx + 0.25}]
    } else {
        gw::rect li1 [expr {$g0 - 0.165}] $hx [expr {$d_x + 0.085}] [expr {$hx + 0.17}]
    }
    gw::rect li1 [expr {$pin_x - 0.085}] $hx [expr {$pin_x + 0.085}] 1.615
    gw::mcon $d_x [expr {$hx + 0.085}]
    set dx0 [expr {$last_cb + 0.345}]
    set dx1 [expr {$dx0 + 0.36}]
    gw::rect li1 [expr {$dx0 - 0.085}] $hx [expr {$k1 - 0.10}] [expr {$hx + 0.17}]
    gw::mcon $dx0 [expr {$hx + 0.085}]
    gw::mcon $dx1 [expr {$hx + 0.085}]
    gw::rect met1 [expr {$d_x - 0.145}] [expr {$hx - 0.03}] [expr {$dx1 + 0.145}] [expr {$hx + 0.20}]

    # each pair: its input's output column and row to the left gate, and its left output up
    # and down to lanes L and U into the right gate, which joins them and lets the input pass
    set in $c2
    foreach pair $pair_list {
        lassign $pair xa xb ca cv cb
        gw::rect li1 [expr {$in - 0.085}] 0.26 [expr {$in + 0.085}] 2.46
        gw::rect li1 [expr {$in - 0.085}] $hb [expr {$xa - 0.085}] [expr {$hb + 0.17}]
        gw::rect li1 [expr {$ca - 0.085}] 0.26 [expr {$ca + 0.085}] [expr {$ha + 0.17}]
        gw::rect li1 [expr {$ca - 0.085}] $hc [expr {$ca + 0.085}] 2.46
        gw::rect li1 [expr {$ca - 0.085}] $ha $xb [expr {$ha + 0.17}]
        gw::rect li1 [expr {$ca - 0.085}] $hc $xb [expr {$hc + 0.17}]
        gw::rect li1 [expr {$xb - 0.17}] $ha $xb [expr {$hc + 0.17}]
        set in $cb
    }

    # SM: two cuts to the met1 track into the aoi
    gw::mcon $last_ca 1.72
    gw::mcon $last_ca 2.08
    set sm_x [expr {$e3 + 0.375}]
    gw::rect met1 [expr {$last_ca - 0.145}] 1.605 [expr {$last_ca + 0.145}] 2.195
    gw::rect met1 [expr {$last_ca - 0.145}] 1.605 [expr {$sm_x + 0.115}] 1.835
    gw::rect met1 [expr {$sm_x - 0.115}] [expr {$hx + 0.085 - 0.145}] [expr {$sm_x + 0.115}] 1.835
    gw::mcon $sm_x [expr {$hx + 0.085}]

    # SL: output column, then lane L to the aoi
    gw::rect li1 [expr {$last_cb - 0.085}] 0.26 [expr {$last_cb + 0.085}] 2.46
    gw::rect li1 [expr {$last_cb - 0.085}] $ha [expr {$k0 - 0.21}] [expr {$ha + 0.17}]

    # YU on met1 over the pfets
    gw::m1_track 2.22 [list $e0 $e2 $e4]

    # Y: the nfet drain on met1 to the right edge, the pfet drain down on li1 and met1
    gw::mcon $e2 0.50
    gw::rect met1 [expr {$e2 - 0.145}] 0.385 $x1 0.615
    gw::rect li1 [expr {$e3 - 0.085}] $hb [expr {$e3 + 0.085}] 2.135
    gw::mcon $e3 [expr {$hb + 0.085}]
    gw::rect met1 [expr {$e3 - 0.115}] 0.385 [expr {$e3 + 0.115}] [expr {$hb + 0.23}]

    return $x1
}
