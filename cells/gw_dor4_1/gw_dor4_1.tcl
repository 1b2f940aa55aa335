# gw_dor4_1 layout: footed domino OR4 with a full keeper, 12 unithd sites.
# Floorplan, left to right:
#   inputs  nfets A B C D on one diffusion: DYN [A] F [B] DYN [C] F [D] DYN; no pfets above;
#           gate contacts staggered, A and C in row B, B and D in row C.
#   keeper  nfets DYN [X] F [CLK] VGND (MKN, MFOOT) under pfets VPWR [X] DYN [CLK] VPWR
#           (MKP, MPRE); X's contact in row B left of its gate, CLK's in row B right of it.
#   output  inverter MNO/MPO: VGND [DYN] X under VPWR [DYN] X; DYN's contact in row A.
# Nets: DYN runs along row A in li1 from the inputs to the output gate; F runs on met1
# over the nfets; X runs on met1 along row B from the output column to X's gate contact.

set L 0.15
set wi 0.42
set wk 0.42
set wno 0.65
set wpo 0.90

gw::cell_begin gw_dor4_1 12
gw::frame

# inputs
set xa 0.585
set xb [expr {$xa + 0.44}]
set xc [expr {$xb + 0.44}]
set xd [expr {$xc + 0.44}]
foreach {name x row} [list MA $xa B MB $xb C MC $xc B MD $xd C] {
    gw::nfet $name $x $wi $L
    lassign [gw::pad_at $x 0 $row] - cy
    gw::gate_line $x $L [expr {[gw::f ndiff_y0] + $wi}] $cy
    gw::gate_pad $x $L 0 $row
}
foreach x [list $xa $xc] { gw::n_up $x $L -1 $wi A }
gw::n_up $xd $L 1 $wi A

# keeper
set xx [expr {$xd + 0.365 + 0.275 + 0.365}]
set xk [expr {$xx + 0.44}]
gw::nfet MKN $xx $wk $L
gw::nfet MFOOT $xk $wk $L
gw::pfet MKP $xx $wk $L
gw::pfet MPRE $xk $wk $L
gw::gate_strap $xx $L $wk $wk
gw::gate_strap $xk $L $wk $wk
gw::gate_pad $xx $L -1 B
gw::gate_pad $xk $L 1 B
gw::n_up $xx $L -1 $wk A
gw::p_down $xx $L 1 $wk A
gw::to_rail $xx $L -1 $wk VPWR
gw::to_rail $xk $L 1 $wk VPWR
gw::to_rail $xk $L 1 $wk VGND

# output
set xo 4.60
gw::nfet MNO $xo $wno $L
gw::pfet MPO $xo $wpo $L
gw::gate_strap $xo $L $wno $wpo
lassign [gw::gate_pad $xo $L -1 A] xo_pad -
gw::to_rail $xo $L -1 $wno VGND
gw::to_rail $xo $L -1 $wpo VPWR
gw::cross $xo $L 1 $wno $wpo

# DYN along row A, from the first input column to the output gate contact
gw::row_li A [lindex [gw::sd $xa $L -1] 0] $xo_pad

# F on met1 over the nfets
set yf 0.50
gw::m1_track $yf [list [gw::sd_x $xa $L 1] [gw::sd_x $xc $L 1] [gw::sd_x $xx $L 1]]

# X on met1 along row B, from the output column to X's gate contact
lassign [gw::pad_at $xx -1 B] xpad ypad
gw::m1_track $ypad [list $xpad [gw::sd_x $xo $L 1]]

# pins: inputs, VGND VNB VPB VPWR, outputs
gw::pin A 1 1 4 input
gw::pin B 2 2 6 input
gw::pin C 3 3 4 input
gw::pin D 4 4 6 input
gw::pin CLK 5 7 4 input
gw::supply_pins 6 7 8 9
gw::pin X 10 10 3 output
# DYN's label on row A, in the gap between the input diffusion and the keeper's
gw::net_label DYN [expr {[lindex [gw::diff_x $xd $L] 1] + 0.1375}] [expr {[gw::f row_a] + 0.085}]
