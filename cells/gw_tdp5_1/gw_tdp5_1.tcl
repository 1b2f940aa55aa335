# chain: out [in] rail [in] out twice, then rail [S4] B
# xnor nfets: VGND [B] M2 [A] VGND [B] M1 [A] NB, then M2 [NB] Y
# xnor pfets: NB [B] VPWR [A] P1 [B] Y, then NB [A] VPWR [NB] Y
# Contacts have two cuts where li1 over them keeps its spacing. The chain nfets' contacts, and
# those where li1 for two would come too near the A pin, a lane or the next contact, keep one
# cut at their rail's side.

set size [dict create chain_l 0.30 chain_n 0.42 chain_p 0.59 L 0.15 xnor_n 0.65 xnor_p 0.65]
dict with size {}

gw::cell_begin gw_tdp5_1 19
gw::frame
set n0 [gw::f ndiff_y0]
set p1 [gw::f pdiff_y1]

# columns
set chain_pitch [gw::contacted_pitch $chain_l $chain_l]
set chain_half [expr {$chain_pitch / 2.0}]
set pitch [gw::contacted_pitch $L $L]
set half [expr {$pitch / 2.0}]
set pair1 0.575
set pair2 [expr {$pair1 + $chain_pitch + [gw::break_pitch $chain_l $chain_l]}]
set g5 [expr {$pair2 + $chain_pitch + [gw::break_pitch $chain_l $chain_l]}]
set b1 [expr {$g5 + $chain_half + 0.565 + $half}]
set a1 [expr {$b1 + $pitch}]
set b2 [expr {$a1 + $pitch}]
set a2 [expr {$b2 + [gw::break_pitch $L $L]}]
set nb [expr {$a2 + [gw::break_pitch $L $L]}]

# chain: pairs out [in] rail [in] out, then the fifth, rail [S4] B
set chain {}
foreach base [list $pair1 $pair2] i {1 3} {
    gw::nfet MN$i $base $chain_n $chain_l
    gw::pfet MP$i $base $chain_p $chain_l
    gw::nfet MN[expr {$i + 1}] [expr {$base + $chain_pitch}] $chain_n $chain_l
    gw::pfet MP[expr {$i + 1}] [expr {$base + $chain_pitch}] $chain_p $chain_l
    lappend chain $base [expr {$base + $chain_pitch}]
}
gw::nfet MN5 $g5 $chain_n $chain_l
gw::pfet MP5 $g5 $chain_p $chain_l
lappend chain $g5

# xnor
foreach {name x} [list MOB $b1 MOA $a1 MNB $b2 MNA $a2 MONB $nb] { gw::nfet $name $x $xnor_n $L }
foreach {name x} [list MPB $b1 MPOA $a1 MPOB $b2 MPA $a2 MPONB $nb] { gw::pfet $name $x $xnor_p $L }

# M1 and P1 without contacts, one VPWR diffusion for MPA and MPONB
gw::uncontact n [expr {$b2 + $L / 2.0}] [expr {$a2 - $L / 2.0}] $n0 [expr {$n0 + $xnor_n}]
gw::uncontact p [expr {$a1 + $L / 2.0}] [expr {$b2 - $L / 2.0}] [expr {$p1 - $xnor_p}] $p1
gw::rect pdiff [expr {$a2 + $L / 2.0}] [expr {$p1 - $xnor_p}] [expr {$nb - $L / 2.0}] $p1

# chain contacts
# The nfets are too narrow for two cuts, and the pfets' first output and first rail keep one
# because the A pin comes near below them.
set chain_x {}
foreach base [list $pair1 $pair2] {
    lappend chain_x [expr {$base - $chain_half}] [expr {$base + $chain_half}] [expr {$base + $chain_pitch * 1.5}]
}
lappend chain_x [expr {$g5 - $chain_half}] [expr {$g5 + $chain_half}]
foreach x $chain_x { gw::contact n one $x $chain_n }
foreach x [lrange $chain_x 0 1] { gw::contact p one $x $chain_p }
foreach x [lrange $chain_x 2 end] { gw::contact p wide $x $chain_p }

# xnor contacts
# One cut stays on MOB's VGND under the B lane, on MPA's NB over the Y lane and on MONB's Y
# beside M2's wide li1. The VPWR diffusion that MPA and MPONB share has one at each gate.
foreach {kind x} [list one [expr {$b1 - $half}] wide [expr {$b1 + $half}] tall [expr {$a1 + $half}] \
        wide [expr {$a2 + $half}] wide [expr {$nb - $half}] one [expr {$nb + $half}]] {
    gw::contact n $kind $x $xnor_n
}
foreach {kind x} [list wide [expr {$b1 - $half}] tall [expr {$b1 + $half}] wide [expr {$b2 + $half}] \
        one [expr {$a2 - $half}] one [expr {$a2 + $half}] one [expr {$nb - $half}] wide [expr {$nb + $half}]] {
    gw::contact p $kind $x $xnor_p
}

# rails
foreach x [list [expr {$pair1 + $chain_half}] [expr {$pair2 + $chain_half}] [expr {$g5 - $chain_half}] \
        [expr {$b1 - $half}] [expr {$a1 + $half}]] {
    gw::rect li1 [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.30
}
foreach x [list [expr {$pair1 + $chain_half}] [expr {$pair2 + $chain_half}] [expr {$g5 - $chain_half}] \
        [expr {$b1 + $half}] [expr {$a2 + $half}] [expr {$nb - $half}]] {
    gw::rect li1 [expr {$x - 0.085}] 2.40 [expr {$x + 0.085}] [gw::f height]
}

# heights: chain rows, then the xnor's B, A and Y lanes
set ha 0.85
set hb 1.195
set hc 1.54
set xb 1.08
set xa 1.425
set xy 1.77

# gate lines
foreach x $chain { gw::gate_line $x $chain_l [expr {$n0 + $chain_n}] [expr {$p1 - $chain_p}] }
foreach x [list $b1 $a1 $b2 $a2 $nb] { gw::gate_line $x $L [expr {$n0 + $xnor_n}] [expr {$p1 - $xnor_p}] }

# outputs of the chain: n and p joined on met1, a cut into the band where the route starts
proc column {x yb} {
    gw::mcon $x 0.50
    gw::mcon $x 2.215
    gw::mcon $x [expr {$yb + 0.085}]
    gw::rect li1 [expr {$x - 0.085}] $yb [expr {$x + 0.085}] [expr {$yb + 0.17}]
    gw::rect met1 [expr {$x - 0.145}] 0.385 [expr {$x + 0.145}] 2.33
}

# second cut on a lane at (x, y), with met1 out to it from x0
proc lane_mcon {x0 x y} {
    gw::mcon $x $y
    gw::rect met1 $x0 [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# chain routes: each pair's first output to its second gate low, its second output onward high
foreach base [list $pair1 $pair2] {
    set c0 [expr {$base - $chain_half}]
    set c2 [expr {$base + $chain_pitch * 1.5}]
    column $c0 $ha
    column $c2 $hb
    lane_mcon [expr {$c0 - 0.145}] [expr {$c0 + 0.36}] [expr {$ha + 0.085}]
    gw::pad [expr {$base + $chain_pitch}] $chain_l [expr {$base + $chain_pitch - 0.085}] $ha x
    gw::rect li1 [expr {$c0 - 0.085}] $ha [expr {$base + $chain_pitch + 0.165}] [expr {$ha + 0.17}]
    gw::pad $base $chain_l [expr {$base - 0.085}] $hb x
}
gw::rect li1 [expr {$pair1 + $chain_pitch * 1.5 - 0.085}] $hb [expr {$pair2 + 0.165}] [expr {$hb + 0.17}]
gw::pad $g5 $chain_l [expr {$g5 - 0.085}] $hb x
gw::rect li1 [expr {$pair2 + $chain_pitch * 1.5 - 0.085}] $hb [expr {$g5 + 0.165}] [expr {$hb + 0.17}]

# The second pair's last output takes a second cut on its lane, but the first pair's keeps
# one, because met1 out to a second would come too near the next column.
lane_mcon [expr {$pair2 + $chain_pitch * 1.5 - 0.145}] [expr {$pair2 + $chain_pitch * 1.5 + 0.36}] [expr {$hb + 0.085}]

# A: up from the first gate to a lane over the chain, down to the xnor's A row
set kb [expr {$g5 + $chain_half}]
set f0 [expr {$b1 - $half}]
set xj [expr {($kb + $f0) / 2.0}]
gw::rect li1 [expr {$pair1 - 0.085}] $hb [expr {$pair1 + 0.085}] [expr {$hc + 0.17}]
gw::rect li1 [expr {$pair1 - 0.085}] $hc [expr {$xj + 0.085}] [expr {$hc + 0.17}]
gw::rect li1 [expr {$xj - 0.085}] $xa [expr {$xj + 0.085}] [expr {$hc + 0.17}]
gw::rect li1 [expr {$xj - 0.085}] $xa [expr {$a2 + 0.165}] [expr {$xa + 0.17}]
gw::pad $a1 $L [expr {$a1 - 0.10}] $xa x
gw::pad $a2 $L [expr {$a2 - 0.085}] $xa x

# B: the fifth output on met1, then low under the S4 contact and up to the xnor's B row
column $kb $ha
lane_mcon [expr {$kb - 0.145}] [expr {$kb + 0.36}] [expr {$ha + 0.085}]
gw::rect li1 [expr {$kb - 0.085}] $ha [expr {$f0 + 0.085}] [expr {$ha + 0.17}]
gw::rect li1 [expr {$f0 - 0.085}] $ha [expr {$f0 + 0.085}] [expr {$xb + 0.17}]
gw::pad $b1 $L [expr {$b1 - 0.145}] $xb x
gw::pad $b2 $L [expr {$b2 - 0.055}] $xb x
gw::rect li1 [expr {$f0 - 0.085}] $xb [expr {$b2 + 0.195}] [expr {$xb + 0.17}]

# M2 on met1 over the nfets
gw::m1_track 0.50 [list [expr {$b1 + $half}] [expr {$nb - $half}]]

# NB: MPB's and MPA's drains on met1 over the pfets, down to MNA's drain and on li1 to MONB's gate
set f3r [expr {$a2 - $half}]
set f4l [expr {$a2 + $half}]
gw::mcon $f0 2.215
gw::mcon $f3r 2.215
gw::mcon $f4l [expr {$xb + 0.085}]
gw::rect met1 [expr {$f0 - 0.145}] 2.10 [expr {$f4l + 0.115}] 2.33
gw::rect met1 [expr {$f4l - 0.115}] [expr {$xb + 0.085 - 0.145}] [expr {$f4l + 0.115}] 2.33
lane_mcon [expr {$f4l - 0.115}] [expr {$f4l + 0.36}] [expr {$xb + 0.085}]
gw::rect li1 [expr {$f4l - 0.085}] 0.59 [expr {$f4l + 0.085}] [expr {$xb + 0.17}]
set li_nb [gw::pad $nb $L [expr {$nb - 0.295}] $xb x]
gw::rect li1 [expr {$f4l - 0.085}] $xb [lindex $li_nb 0] [expr {$xb + 0.17}]

# Y: MPOB's drain down to a lane that joins MONB's drain and MPONB's
set f3l [expr {$b2 + $half}]
set f5 [expr {$nb + $half}]
gw::rect li1 [expr {$f3l - 0.085}] $xy [expr {$f3l + 0.085}] 2.13
gw::rect li1 [expr {$f3l - 0.085}] $xy 8.55 [expr {$xy + 0.17}]
gw::rect li1 [expr {$f5 - 0.085}] 0.59 [expr {$f5 + 0.085}] 2.13

# pins: inputs, VGND VNB VPB VPWR, outputs
gw::rect li1 [expr {$pair1 - 0.085}] $hc 0.74 1.955
gw::pin A 1 1 5 input
gw::supply_pins 2 3 4 5
gw::pin Y 6 18 5 output
