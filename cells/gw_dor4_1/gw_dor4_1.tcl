# nfets: DYN [B] F [A] DYN [D] F [C] DYN [MKN] F [MFOOT] VGND [MNO] X
# pfets over the last four columns: VPWR [MKP] DYN [MPRE] VPWR [MPO1] X [MPO2] VPWR

set size [dict create L 0.15 input 0.58 foot 0.68 mno 0.45 mkp 0.42 mkp_l 0.30 mpre 0.42 mpo 0.96]
dict with size {}

gw::cell_begin gw_dor4_1 9
gw::frame

# columns: the contacted pitch, and the step pitch on both sides of the wider foot
set pitch [gw::contacted_pitch $L $L]
set half [expr {$pitch / 2.0}]
set step [gw::step_pitch $L $L]
set g {}
set x 0.49
foreach next [list $pitch $pitch $pitch $pitch $step $step $pitch 0] {
    lappend g $x
    set x [expr {$x + $next}]
}
lassign $g g0 g1 g2 g3 g4 g5 g6 g7
set c0 [expr {$g0 - $half}]
set c1 [expr {$g0 + $half}]
set c2 [expr {$g1 + $half}]
set c3 [expr {$g2 + $half}]
set c4 [expr {$g3 + $half}]
set c7 [expr {$g6 + $half}]
set c8 [expr {$g7 + $half}]

# MKP's longer gate sits left of MKN's column, at the contacted pitch from MPRE
set xkp [expr {$g5 - $L / 2.0 - 2 * [gw::r licon_gate] - [gw::r licon] - $mkp_l / 2.0}]
set c5p [expr {$xkp + $mkp_l / 2.0 + [gw::r licon_gate] + [gw::r licon] / 2.0}]
set ckp [expr {$xkp - $mkp_l / 2.0 - [gw::r licon_gate] - [gw::r licon] / 2.0}]

# devices
set n0 [gw::f ndiff_y0]
set p1 [gw::f pdiff_y1]
foreach {name x} [list MB $g0 MA $g1 MD $g2 MC $g3 MKN $g4] { gw::nfet $name $x $input $L }
gw::nfet MFOOT $g5 $foot $L
gw::nfet MNO $g6 $mno $L
gw::pfet MKP $xkp $mkp $mkp_l
gw::pfet MPRE $g5 $mpre $L
gw::pfet MPO1 $g6 $mpo $L
gw::pfet MPO2 $g7 $mpo $L
gw::step n $g4 $L $input $g5 $L $foot
gw::step n $g5 $L $foot $g6 $L $mno
gw::step p $g5 $L $mpre $g6 $L $mpo

# The strip's left end keeps 0.05 um of diffusion past its contact (licon.5c, 0.06 above
# the cut), so the p strip's right end fits in nine sites.
gw::box [expr {$c0 - 0.085 - 0.10}] [expr {$n0 - 0.02}] [expr {$c0 - 0.085 - 0.05}] [expr {$n0 + $input + 0.02}]
erase ndiff

# contacts cut back from the rails' li1: DYN, F and X, and VGND's under the DYN lane
set ntop [expr {$n0 + $input}]
set pbot [expr {$p1 - $mkp}]
foreach x [list $c0 $c2 $c4] { gw::trim n [expr {$x - 0.085}] [expr {$x + 0.085}] $n0 $ntop 0.34 [expr {$ntop - 0.06}] }
foreach x [list $c1 $c3] { gw::trim n [expr {$x - 0.085}] [expr {$x + 0.085}] $n0 $ntop 0.34 0.51 }
set f0 [expr {$g4 + 0.135}]
set f1 [expr {$g5 - 0.135}]
gw::trim n $f0 $f1 $n0 $ntop 0.34 0.51
set c5 [expr {round(($f0 + $f1) * 100) / 200.0}]
gw::trim n [expr {$c7 - 0.085}] [expr {$c7 + 0.085}] $n0 [expr {$n0 + $mno}] 0.34 0.51
gw::trim n [expr {$g5 + 0.135}] [expr {$g6 - 0.135}] $n0 [expr {$n0 + $mno}] [expr {$n0 + 0.06}] 0.51
gw::trim p [expr {$c5p - 0.085}] [expr {$c5p + 0.085}] $pbot $p1 [expr {$pbot + 0.06}] 2.38
gw::trim p [expr {$c7 - 0.085}] [expr {$c7 + 0.085}] [expr {$p1 - $mpo}] $p1 [expr {$p1 - $mpo + 0.06}] 2.38

# heights: the DYN lane, then a low and a high row of gate contacts
set lane 0.765
set low [expr {$lane + 0.17 + [gw::r li_space]}]
set high [expr {$low + 0.17 + 2 * [gw::r poly_licon_end] + [gw::r poly_space]}]
set foot_top [expr {$n0 + $foot}]
if {$low - $foot_top < [gw::r pc_ndiff] - 1e-6} { error "gw_dor4_1: CLK's gate contact is too near the foot (licon.14)" }

# gate lines and contacts
foreach x [list $g0 $g2] { gw::gate_line $x $L $ntop [expr {$high + 0.17}] }
foreach x [list $g1 $g3] { gw::gate_line $x $L $ntop [expr {$low + 0.17}] }
gw::gate_line $g4 $L $ntop $pbot
gw::gate_line $g5 $L $foot_top $pbot
gw::gate_line $g6 $L [expr {$n0 + $mno}] [expr {$p1 - $mpo}]
set li_b [gw::pad $g0 $L [expr {$g0 - 0.085}] $high x]
set li_a [gw::pad $g1 $L [expr {$g1 - 0.085}] $low x]
set li_d [gw::pad $g2 $L [expr {$g2 - 0.085}] $high x]
set li_c [gw::pad $g3 $L [expr {$g3 - 0.085}] $low x]
set li_x [gw::pad $g4 $L [expr {$g4 - 0.085}] $high x]
set li_clk [gw::pad $g5 $L [expr {$g5 - 0.085}] $low x]

# X's poly from its contact up into MKP's wider gate
gw::rect poly [expr {$xkp - $mkp_l / 2.0}] [expr {$high - [gw::r poly_licon_end]}] [expr {$xkp + $mkp_l / 2.0}] $pbot

# The DYN gate contact of MNO and the MPO fingers sits right of MNO's gate, clear of the
# foot's wide corner (licon.14), and its poly runs on under MPO2.
set foot_corner [expr {$g5 + $L / 2.0 + [gw::r diff_ext]}]
set dyn_x [expr {$foot_corner + [gw::r pc_ndiff]}]
set dyn_y [expr {$n0 + $mno + [gw::r pc_ndiff]}]
set li_dyn [gw::pad $g6 $L $dyn_x $dyn_y x]
set bridge_top [expr {$p1 - $mpo - [gw::r poly_diff] - 0.05}]
gw::rect poly [expr {$g6 - $L / 2.0}] [expr {$dyn_y + 0.10}] [expr {$g7 + $L / 2.0}] $bridge_top
gw::gate_line $g7 $L [expr {$dyn_y + 0.10}] [expr {$p1 - $mpo}]

# DYN on li1: the lane from the DYN contacts to the MNO/MPO gate contact
foreach x [list $c0 $c2 $c4] { gw::rect li1 [expr {$x - 0.085}] 0.40 [expr {$x + 0.085}] [expr {$lane + 0.17}] }
gw::rect li1 [expr {$c0 - 0.085}] $lane [lindex $li_dyn 0] [expr {$lane + 0.17}]
gw::rect li1 [lindex $li_dyn 0] $lane [lindex $li_dyn 2] [lindex $li_dyn 3]

# DYN from the lane to the MKP/MPRE drain on met1, clear of F's track
set stub [expr {$high + 0.17 + [gw::r li_space]}]
gw::rect li1 [expr {$c5p - 0.085}] $stub [expr {$c5p + 0.085}] [expr {$pbot + 0.06}]
set xd [expr {round(($g5 + $g6) * 100) / 200.0}]
gw::mcon $xd [expr {$lane + 0.085}]
gw::mcon $c5p [expr {$stub + 0.085}]
gw::rect met1 [expr {$xd - 0.115}] [expr {$lane - 0.06}] [expr {$xd + 0.115}] [expr {$stub + 0.085 + 0.115}]
gw::rect met1 [expr {$c5p - 0.145}] [expr {$stub + 0.085 - 0.115}] [expr {$xd + 0.115}] [expr {$stub + 0.085 + 0.115}]

# X on li1 from the keeper gate contact to the MPO drain, MNO's drain up to it on met1
gw::rect li1 [lindex $li_x 0] $high [expr {$c7 + 0.085}] [expr {$high + 0.17}]
gw::mcon $c7 0.50
gw::mcon $c7 [expr {$high + 0.085}]
gw::mcon $c7 [expr {$high + 0.445}]
gw::rect met1 [expr {$c7 - 0.145}] 0.385 [expr {$c7 + 0.145}] [expr {$high + 0.445 + 0.115}]

# F on met1 over the nfets
gw::m1_track 0.50 [list $c1 $c3 $c5]

# rails
gw::rect li1 [expr {$g5 + 0.135}] 0 [expr {$g6 - 0.135}] 0.30
foreach x [list $ckp $c8] { gw::rect li1 [expr {$x - 0.085}] 2.40 [expr {$x + 0.085}] [gw::f height] }
gw::rect li1 [expr {$g5 + 0.135}] 2.40 [expr {$g6 - 0.135}] [gw::f height]

# pins on the hd grid: inputs, VGND VNB VPB VPWR, outputs
gw::rect li1 [lindex $li_b 0] $high 0.75 [expr {$high + 0.30}]
gw::rect li1 [lindex $li_a 0] $low 1.20 [expr {$low + 0.17}]
gw::rect li1 [lindex $li_d 0] $high 1.65 [expr {$high + 0.30}]
gw::rect li1 [lindex $li_c 0] $low 2.10 [expr {$low + 0.17}]
gw::rect li1 2.49 $low [lindex $li_clk 2] [expr {$low + 0.17}]
gw::pin A 1 2 3 input
gw::pin B 2 1 5 input
gw::pin C 3 4 3 input
gw::pin D 4 3 5 input
gw::pin CLK 5 5 3 input
gw::supply_pins 6 7 8 9
gw::pin X 10 7 6 output
gw::net_label DYN 1.0 [expr {$lane + 0.085}]
