# gw_tdp5_1 layout: five long-channel inverters into an XNOR, 24 unithd sites.
# Floorplan, left to right:
#   chain   inverters C1..C5 (L 0.30 um): VGND [in] out under VPWR [in] out; each gate
#           contact in row A left of its gate; each output crosses the band in li1 right
#           of its gate and runs along row A to the next gate contact. C5's output is B.
#   xnor    five columns, each one nfet under one pfet:
#           B1: VGND [B] M2   under NB [B] VPWR     (OAI B nfet, NAND B pfet)
#           A1: M2 [A] VGND   under VPWR [A] P1     (OAI A nfet, OAI A pfet), contact in row B
#           B2: VGND [B] M1   under P1 [B] Y        (NAND B nfet, OAI B pfet)
#           A2: M1 [A] NB     under VPWR [A] NB     (NAND A nfet, NAND A pfet), NB crosses
#           N:  M2 [NB] Y     under VPWR [NB] Y     (OAI NB nfet and pfet), Y crosses
# Nets: B along row A in li1; A on met1 along row A's height from C1 to A2, up to A1's
# contact in row B; NB along row A from A2 to N, and on met1 over the pfets to B1;
# Y on met1 at 1.70 um from B2 to N; M2 on met1 over the nfets; M1 and P1 as li1 bridges.

set lc 0.30
set wnc 0.42
set wpc 0.59
set L 0.15

gw::cell_begin gw_tdp5_1 24
gw::frame

# chain
set xs {}
set x 0.79
foreach i {1 2 3 4 5} {
    lappend xs $x
    gw::nfet MN$i $x $wnc $lc
    gw::pfet MP$i $x $wpc $lc
    gw::gate_strap $x $lc $wnc $wpc
    gw::gate_pad $x $lc -1 A
    gw::to_rail $x $lc -1 $wnc VGND
    gw::to_rail $x $lc -1 $wpc VPWR
    gw::cross $x $lc 1 $wnc $wpc
    set x [expr {$x + 1.155}]
}
foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
    gw::row_li A [lindex [gw::sd $a $lc 1] 0] [expr {$b - [gw::r pad_gap] + [gw::r li_licon_end]}]
}

# xnor
set xb1 [expr {[lindex $xs end] + 0.44 + 0.275 + 0.365}]
set xa1 [expr {$xb1 + 1.005}]
set xb2 [expr {$xa1 + 1.005}]
set xa2 [expr {$xb2 + 1.005}]
set xn  [expr {$xa2 + 1.005}]

gw::nfet MOB $xb1 0.42 $L
gw::pfet MPB $xb1 0.65 $L
gw::gate_strap $xb1 $L 0.42 0.65
gw::gate_pad $xb1 $L -1 A
gw::to_rail $xb1 $L -1 0.42 VGND
gw::to_rail $xb1 $L 1 0.65 VPWR

gw::nfet MOA $xa1 0.42 $L
gw::pfet MPOA $xa1 0.56 $L
gw::gate_strap $xa1 $L 0.42 0.56
gw::gate_pad $xa1 $L -1 B
gw::to_rail $xa1 $L 1 0.42 VGND
gw::to_rail $xa1 $L -1 0.56 VPWR
gw::bridge n $xb1 $L $xa1 $L 0.42

gw::nfet MNB $xb2 0.65 $L
gw::pfet MPOB $xb2 0.90 $L
gw::gate_strap $xb2 $L 0.65 0.90
gw::gate_pad $xb2 $L -1 A
gw::to_rail $xb2 $L -1 0.65 VGND
gw::bridge p $xa1 $L $xb2 $L 0.56

gw::nfet MNA $xa2 0.65 $L
gw::pfet MPA $xa2 0.65 $L
gw::gate_strap $xa2 $L 0.65 0.65
gw::gate_pad $xa2 $L -1 A
gw::to_rail $xa2 $L -1 0.65 VPWR
gw::bridge n $xb2 $L $xa2 $L 0.65
gw::cross $xa2 $L 1 0.65 0.65

gw::nfet MONB $xn 0.61 $L
gw::pfet MPONB $xn 0.90 $L
gw::gate_strap $xn $L 0.61 0.90
gw::gate_pad $xn $L -1 A
gw::to_rail $xn $L -1 0.90 VPWR
gw::cross $xn $L 1 0.61 0.90

# B along row A: C5's output to B1's and B2's gate contacts
gw::row_li A [lindex [gw::sd [lindex $xs end] $lc 1] 0] [expr {$xb2 - [gw::r pad_gap] + [gw::r li_licon_end]}]
# NB along row A: A2's crossing to N's gate contact
gw::row_li A [lindex [gw::sd $xa2 $L 1] 0] [expr {$xn - [gw::r pad_gap] + [gw::r li_licon_end]}]

# A on met1: C1's contact, A2's contact, and up to A1's contact in row B
lassign [gw::pad_at [lindex $xs 0] -1 A] xa_c1 ya
lassign [gw::pad_at $xa1 -1 B] xa_a1 ya_b
lassign [gw::pad_at $xa2 -1 A] xa_a2 -
gw::m1_track $ya [list $xa_c1 $xa_a2]
gw::m1_track $ya_b [list $xa_a1]
gw::m1_jog $xa_a1 $ya $ya_b

# NB on met1 over the pfets: B1's left contact to A2's crossing
gw::m1_track 2.17 [list [gw::sd_x $xb1 $L -1] [gw::sd_x $xa2 $L 1]]
# Y on met1 at 1.70 um: B2's right pfet contact to N's crossing
gw::m1_track 1.70 [list [gw::sd_x $xb2 $L 1] [gw::sd_x $xn $L 1]]
# M2 on met1 over the nfets: A1's left contact to N's left contact
gw::m1_track 0.50 [list [gw::sd_x $xa1 $L -1] [gw::sd_x $xn $L -1]]

# pins: inputs, VGND VNB VPB VPWR, outputs
gw::pin A 1 1 3 input
gw::supply_pins 2 3 4 5
gw::pin Y 6 23 3 output
