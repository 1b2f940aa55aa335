# gw_layout.tcl: the guard-window row frame and drawing procs, for Magic 8.3 with sky130A.
#
# Frame: 2.72 um high, width in 0.46 um unithd sites, origin at the lower left.
# Rows: nfets in the lower half, pfets in the upper half, gate contacts in the band between.
# Layers: the kit's names (li1, met1, mcon, nwell, pwell); licon on poly is Magic's polycont,
# which also writes npc; areaid.sc (81/4) is written from the sc device types with FIXED_BBOX.
# Units: um everywhere in these procs; Magic's internal grid is 0.005 um.

namespace eval gw {
    # The frame. Rails and wells sit where sky130_fd_sc_hd puts them, so rows abut.
    variable frame [dict create \
        site 0.46 height 2.72 \
        rail_met1 0.24 rail_li1 0.085 \
        nwell_y0 1.305 nwell_y1 2.91 nwell_out 0.19 \
        nsdm_y0 -0.19 nsdm_y1 1.015 psdm_y0 1.355 psdm_y1 2.91 hvtp_y0 1.25 hvtp_y1 2.72 \
        ndiff_y0 0.28 pdiff_y1 2.44 \
        row_a 1.125 row_b 1.47 row_c 2.125 \
        grid_x0 0.23 grid_y0 0.17 grid_dy 0.34]

    # The yield table's values that drawing needs (yield/rules.tsv holds them all).
    variable rule [dict create \
        licon 0.17 licon_gate 0.06 licon_diff_end 0.06 \
        poly_licon 0.05 poly_licon_end 0.08 li_licon_end 0.085 \
        mcon 0.17 met1_mcon 0.03 met1_mcon_end 0.06 \
        li_width 0.17 li_space 0.175 met1_width 0.14 met1_space 0.145 \
        poly_space 0.215 diff_space 0.275 pad_gap 0.125 endcap 0.13 nwell_pdiff 0.18 \
        pc_ndiff 0.195 pc_pdiff 0.24 \
        diff_ext 0.25 poly_diff 0.075 li_licon 0.08]

    variable width 0
}

proc gw::f {key} { variable frame; return [dict get $frame $key] }
proc gw::r {key} { variable rule; return [dict get $rule $key] }

# One grid step of Magic's internal units (0.005 um) from um.
proc gw::iu {um} { return [expr {int(round($um * 200.0))}] }

proc gw::box {x0 y0 x1 y1} {
    magic::box values [gw::iu $x0] [gw::iu $y0] [gw::iu $x1] [gw::iu $y1]
}

proc gw::rect {layer x0 y0 x1 y1} {
    gw::box $x0 $y0 $x1 $y1
    paint $layer
}

# ---------------------------------------------------------------- frame

# Start a new cell of the given number of unithd sites.
proc gw::cell_begin {name sites} {
    variable width
    set width [expr {$sites * [gw::f site]}]
    cellname delete $name
    cellname create $name
    load $name -silent
    units internal
    snap internal
    return $width
}

# Rails: met1 0.48 um wide on y = 0 (VGND) and y = 2.72 (VPWR), li1 under them, one mcon in each site.
proc gw::rails {} {
    variable width
    set h [gw::f height]
    foreach y [list 0 $h] {
        gw::rect met1 0 [expr {$y - [gw::f rail_met1]}] $width [expr {$y + [gw::f rail_met1]}]
        gw::rect li1 0 [expr {$y - [gw::f rail_li1]}] $width [expr {$y + [gw::f rail_li1]}]
        set half [expr {[gw::r mcon] / 2.0}]
        for {set x [gw::f grid_x0]} {$x < $width} {set x [expr {$x + [gw::f site]}]} {
            gw::rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# Wells: nwell over the upper part, 0.19 um past both sides at one height in every cell;
# pwell (Magic's marker for the p-well, not written to GDS) over the lower part.
proc gw::wells {} {
    variable width
    set out [gw::f nwell_out]
    gw::rect nwell [expr {-$out}] [gw::f nwell_y0] [expr {$width + $out}] [gw::f nwell_y1]
    gw::rect pwell 0 [expr {-[gw::f rail_li1]}] $width [expr {[gw::f nwell_y0] - 0.2}]
}

# Implant and threshold bands across the whole width, as mask hints, so that abutting
# cells meet band to band: nsdm below, psdm above, hvtp over the pfets.
proc gw::bands {} {
    variable width
    set w [gw::iu $width]
    property MASKHINTS_NSDM "0 [gw::iu [gw::f nsdm_y0]] $w [gw::iu [gw::f nsdm_y1]]"
    property MASKHINTS_PSDM "0 [gw::iu [gw::f psdm_y0]] $w [gw::iu [gw::f psdm_y1]]"
    property MASKHINTS_HVTP "0 [gw::iu [gw::f hvtp_y0]] $w [gw::iu [gw::f hvtp_y1]]"
}

# The cell box: FIXED_BBOX (which makes Magic write areaid.sc over it) and the LEF properties.
proc gw::boundary {} {
    variable width
    property FIXED_BBOX "0 0 [gw::iu $width] [gw::iu [gw::f height]]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
}

# Supply and well pins, in hd port order numbers given by the caller.
proc gw::supply_pins {vgnd vnb vpb vpwr} {
    set h [gw::f height]
    set x [gw::f site]
    gw::pin_at VGND $vgnd met1 $x 0 bidirectional ground
    gw::pin_at VNB $vnb pwell $x [gw::f grid_y0] bidirectional ground
    gw::pin_at VPB $vpb nwell $x [expr {$h - [gw::f grid_y0]}] bidirectional power
    gw::pin_at VPWR $vpwr met1 $x $h bidirectional power
}

proc gw::frame {} {
    gw::rails
    gw::wells
    gw::bands
    gw::boundary
}

# ---------------------------------------------------------------- pins and labels

# A port label on a layer at a point; number is the hd port order.
proc gw::pin_at {name number layer x y direction use} {
    gw::box $x $y $x $y
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $number
    port $name class $direction
    port $name use $use
}

# A signal pin on li1 at the hd track crossing (column i, row j).
proc gw::pin {name number i j direction} {
    set x [expr {[gw::f grid_x0] + $i * [gw::f site]}]
    set y [expr {[gw::f grid_y0] + $j * [gw::f grid_dy]}]
    gw::pin_at $name $number li1 $x $y $direction signal
}

# An inner net that benches probe: a plain li1 label at a point.
proc gw::net_label {name x y} {
    gw::box $x $y $x $y
    label $name FreeSans 0.1um 0 0 0 c li1
    select clear
}


# ---------------------------------------------------------------- devices

# Source/drain contact column of a device whose gate is centred on xg: side -1 left, +1 right.
# Returns {x0 x1}, the li1 column over the contact.
proc gw::sd {xg l side} {
    set near [expr {$l / 2.0 + [gw::r licon_gate]}]
    set far [expr {$near + [gw::r licon]}]
    if {$side < 0} {
        return [list [expr {$xg - $far}] [expr {$xg - $near}]]
    }
    return [list [expr {$xg + $near}] [expr {$xg + $far}]]
}

# The centre x of a contact column.
proc gw::sd_x {xg l side} {
    lassign [gw::sd $xg $l $side] x0 x1
    return [expr {($x0 + $x1) / 2.0}]
}

# Diffusion extent of a device: {x0 x1}.
proc gw::diff_x {xg l} {
    set half [expr {$l / 2.0 + [gw::r licon_gate] + [gw::r licon] + [gw::r licon_diff_end]}]
    return [list [expr {$xg - $half}] [expr {$xg + $half}]]
}

# li1 extent over a device's contacts: {y0 y1}.
proc gw::nli_y {w} { return [list [expr {[gw::f ndiff_y0] - 0.02}] [expr {[gw::f ndiff_y0] + $w + 0.02}]] }
proc gw::pli_y {w} { return [list [expr {[gw::f pdiff_y1] - $w - 0.02}] [expr {[gw::f pdiff_y1] + 0.02}]] }

# Draw one transistor with magic::gencell, retyped to its standard-cell type, flattened in place.
proc gw::device {kind name xg w l} {
    lassign [gw::diff_x $xg $l] dx0 dx1
    switch $kind {
        nfet {
            set gen sky130::sky130_fd_pr__nfet_01v8
            set type scnfet
            set x0 $dx0
            set y0 [expr {[gw::f ndiff_y0] - [gw::r endcap]}]
        }
        pfet {
            set gen sky130::sky130_fd_pr__pfet_01v8
            set type scpfet
            set x0 [expr {$dx0 - [gw::r nwell_pdiff]}]
            set y0 [expr {[gw::f pdiff_y1] - $w - [gw::r endcap] - [gw::r nwell_pdiff]}]
        }
        pfethvt {
            set gen sky130::sky130_fd_pr__pfet_01v8_hvt
            set type scpfethvt
            set x0 [expr {$dx0 - [gw::r nwell_pdiff]}]
            set y0 [expr {[gw::f pdiff_y1] - $w - [gw::r endcap] - [gw::r nwell_pdiff]}]
        }
        default { error "gw::device: unknown kind $kind" }
    }
    gw::box $x0 $y0 $x0 $y0
    magic::gencell $gen $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 0 gate_type $type
    flatten -doinplace $name
    select clear
    # gencell draws an nwell around each pfet; the frame's nwell stands instead.
    if {$kind ne "nfet"} {
        gw::box [expr {$x0 - 1}] [expr {$y0 - 1}] [expr {$x0 + 3 + $l}] [gw::f nwell_y0]
        erase nwell
    }
}

proc gw::nfet {name xg w l} { gw::device nfet $name $xg $w $l }
proc gw::pfet {name xg w l} { gw::device pfethvt $name $xg $w $l }

# The gate poly of a column from y0 to y1 (diffusion edges or a contact row).
proc gw::gate_line {xg l y0 y1} {
    gw::rect poly [expr {$xg - $l / 2.0}] $y0 [expr {$xg + $l / 2.0}] $y1
}

# The gate poly of a column, from the nfet's diffusion top to the pfet's diffusion bottom.
proc gw::gate_strap {xg l wn wp} {
    gw::gate_line $xg $l [expr {[gw::f ndiff_y0] + $wn}] [expr {[gw::f pdiff_y1] - $wp}]
}

# The lower edge of a gate-contact row: A (the band between nfets and pfets),
# B (above A, under pfets no wider than 0.56 um), C (high, for columns with no pfet).
proc gw::row_y {row} {
    switch $row {
        A { return [gw::f row_a] }
        B { return [gw::f row_b] }
        C { return [gw::f row_c] }
        default { error "gw::row_y: unknown row $row" }
    }
}

# The centre of a gate contact's licon: {x y}. Side -1 left of the gate, +1 right, 0 on it.
proc gw::pad_at {xg side row} {
    set c [gw::r licon]
    switch -- $side {
        -1 { set x [expr {$xg - [gw::r pad_gap] - $c / 2.0}] }
        1  { set x [expr {$xg + [gw::r pad_gap] + $c / 2.0}] }
        0  { set x $xg }
        default { error "gw::pad_at: side is -1, 0 or 1" }
    }
    return [list $x [expr {[gw::row_y $row] + $c / 2.0}]]
}

# A gate contact (licon on poly; Magic writes npc over it) in a row. A side contact keeps
# its li1 0.175 um from the contact column on the other side of the gate.
# Returns {x0 x1} of its li1 pad.
proc gw::gate_pad {xg l side row} {
    set c [gw::r licon]
    lassign [gw::pad_at $xg $side $row] cx cy
    set cx0 [expr {$cx - $c / 2.0}]
    set cx1 [expr {$cx + $c / 2.0}]
    set cy0 [expr {$cy - $c / 2.0}]
    set cy1 [expr {$cy + $c / 2.0}]
    set pe [gw::r poly_licon]
    set pv [gw::r poly_licon_end]
    set px0 [expr {min($cx0 - $pe, $xg - $l / 2.0)}]
    set px1 [expr {max($cx1 + $pe, $xg + $l / 2.0)}]
    gw::rect poly $px0 [expr {$cy0 - $pv}] $px1 [expr {$cy1 + $pv}]
    gw::rect polycont $cx0 $cy0 $cx1 $cy1
    # li1 reaches past the licon at both ends along x (li.5), enough for li.6's least area.
    set lx0 [expr {$cx0 - [gw::r li_licon_end]}]
    set lx1 [expr {$cx1 + [gw::r li_licon_end]}]
    gw::rect li1 $lx0 $cy0 $lx1 $cy1
    return [list $lx0 $lx1]
}

# ---------------------------------------------------------------- wires

# li1 from a contact column to a rail: VGND (nfet side) or VPWR (pfet side).
proc gw::to_rail {xg l side w rail} {
    lassign [gw::sd $xg $l $side] x0 x1
    if {$rail eq "VGND"} {
        lassign [gw::nli_y $w] y0 y1
        gw::rect li1 $x0 0 $x1 $y1
    } else {
        lassign [gw::pli_y $w] y0 y1
        gw::rect li1 $x0 $y0 $x1 [gw::f height]
    }
}

# li1 column across the band, joining an nfet contact column and a pfet one at the same x.
proc gw::cross {xg l side wn wp} {
    lassign [gw::sd $xg $l $side] x0 x1
    lassign [gw::nli_y $wn] y0 -
    lassign [gw::pli_y $wp] - y1
    gw::rect li1 $x0 $y0 $x1 $y1
}

# An nfet contact column carried up to the top of a contact row.
proc gw::n_up {xg l side wn row} {
    lassign [gw::sd $xg $l $side] x0 x1
    lassign [gw::nli_y $wn] y0 -
    gw::rect li1 $x0 $y0 $x1 [expr {[gw::row_y $row] + [gw::r licon]}]
}

# A pfet contact column carried down to the bottom of a contact row, or to a height in um.
proc gw::p_down {xg l side wp to} {
    lassign [gw::sd $xg $l $side] x0 x1
    lassign [gw::pli_y $wp] - y1
    if {[string is double -strict $to]} { set y0 $to } else { set y0 [gw::row_y $to] }
    gw::rect li1 $x0 $y0 $x1 $y1
}

# li1 along a contact row from x0 to x1.
proc gw::row_li {row x0 x1} {
    set y0 [gw::row_y $row]
    gw::rect li1 [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] [expr {$y0 + [gw::r licon]}]
}

# li1 bridge from the right contact column of the device at xa to the left one of the
# device at xb, over the nfets (n) or the pfets (p), as tall as the narrower contact.
proc gw::bridge {side xa la xb lb w} {
    lassign [gw::sd $xa $la 1] x0 -
    lassign [gw::sd $xb $lb -1] - x1
    if {$side eq "n"} { lassign [gw::nli_y $w] y0 y1 } else { lassign [gw::pli_y $w] y0 y1 }
    gw::rect li1 $x0 $y0 $x1 $y1
}

# A met1 track at height y over mcons at the x centres given: 0.23 um wide, reaching
# 0.06 um past the end mcons.
proc gw::m1_track {y xs} {
    set h [expr {[gw::r mcon] / 2.0}]
    set e [expr {$h + [gw::r met1_mcon_end]}]
    set w [expr {$h + [gw::r met1_mcon]}]
    foreach x $xs {
        gw::rect mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set xs [lsort -real $xs]
    gw::rect met1 [expr {[lindex $xs 0] - $e}] [expr {$y - $w}] [expr {[lindex $xs end] + $e}] [expr {$y + $w}]
}

# A met1 jog at x from height y0 to y1, as wide as an mcon's landing (0.29 um), so that
# it leaves no notch beside the landings of the tracks it joins.
proc gw::m1_jog {x y0 y1} {
    set w [expr {[gw::r mcon] / 2.0 + [gw::r met1_mcon_end]}]
    set h [expr {[gw::r mcon] / 2.0 + [gw::r met1_mcon]}]
    gw::rect met1 [expr {$x - $w}] [expr {min($y0, $y1) - $h}] [expr {$x + $w}] [expr {max($y0, $y1) + $h}]
}

# ---------------------------------------------------------------- output

# Write build/mag/CELL.mag, build/gds/CELL.gds and build/lef/CELL.lef under root.
proc gw::cell_end {name root} {
    select top cell
    foreach dir {mag gds lef} { file mkdir [file join $root build $dir] }
    set here [pwd]
    cd [file join $root build mag]
    save $name
    cd $here
    gds write [file join $root build gds $name.gds]
    set lef [file join $root build lef $name.lef]
    lef write $lef
    gw::lef_header $lef $name
}

# Open the LEF with a comment that names its generator.
proc gw::lef_header {path name} {
    set in [open $path r]
    set body [read $in]
    close $in
    set out [open $path w]
    puts $out "# $name.lef: generated by Magic's lef write through layout/build.tcl from"
    puts $out "# cells/$name/$name.tcl; the committed copy is made by `make views`. Do not edit."
    puts -nonewline $out $body
    close $out
}

# Least gate pitches: across a shared contact, across a shared contact whose two devices
# differ in width, and across a break between two diffusion islands, each with its contacts.
proc gw::contacted_pitch {la lb} {
    return [expr {$la / 2.0 + 2 * [gw::r licon_gate] + [gw::r licon] + $lb / 2.0}]
}
proc gw::step_pitch {la lb} {
    return [expr {$la / 2.0 + [gw::r diff_ext] + [gw::r poly_diff] + $lb / 2.0}]
}
proc gw::break_pitch {la lb} {
    set side [expr {[gw::r licon_gate] + [gw::r licon] + [gw::r licon_diff_end]}]
    return [expr {$la / 2.0 + 2 * $side + [gw::r diff_space] + $lb / 2.0}]
}

# Shared contact between the devices at xa and xb (xa < xb) whose widths differ, on the n
# side (bottom-aligned) or the p side (top-aligned). The wider device keeps 0.25 um of
# diffusion beyond its gate (poly.7) and stays 0.075 um from the narrower gate (poly.4),
# so the two gates must be at least 0.475 um apart; the contact keeps the narrower height.
proc gw::step {side xa la wa xb lb wb} {
    if {$wa == $wb} { return }
    set left [expr {$xa + $la / 2.0}]
    set right [expr {$xb - $lb / 2.0}]
    if {$xb - $xa < [gw::step_pitch $la $lb] - 1e-6} {
        error "gw::step: gates at $xa and $xb are too close for a width step"
    }
    set narrow [expr {min($wa, $wb)}]
    set wide [expr {max($wa, $wb)}]
    if {$wa > $wb} {
        set cut0 [expr {$left + [gw::r diff_ext]}]
        set cut1 $right
    } else {
        set cut0 $left
        set cut1 [expr {$right - [gw::r diff_ext]}]
    }
    set e [gw::r licon_diff_end]
    set g [gw::r licon_gate]
    if {$side eq "n"} {
        set y0 [gw::f ndiff_y0]
        gw::trim n [expr {$left + $g}] [expr {$right - $g}] $y0 [expr {$y0 + $wide}] \
            [expr {$y0 + $e}] [expr {$y0 + $narrow - $e}]
        gw::box $cut0 [expr {$y0 + $narrow}] $cut1 [expr {$y0 + $wide}]
        erase ndiff
    } else {
        set y1 [gw::f pdiff_y1]
        gw::trim p [expr {$left + $g}] [expr {$right - $g}] [expr {$y1 - $wide}] $y1 \
            [expr {$y1 - $narrow + $e}] [expr {$y1 - $e}]
        gw::box $cut0 [expr {$y1 - $wide}] $cut1 [expr {$y1 - $narrow}]
        erase pdiff
    }
}

# Cut the contact between x0 and x1, on diffusion from d0 to d1, back to y0..y1: the rest
# becomes plain diffusion, and li1 reaches 0.08 um past the contact along y (li.5).
# Used where a contact that is not a rail's would come too close to the rail's li1.
proc gw::trim {side x0 x1 d0 d1 y0 y1} {
    if {$side eq "n"} { set diff ndiff; set cont ndiffc } else { set diff pdiff; set cont pdiffc }
    set e [gw::r li_licon]
    set s [expr {$e - [gw::r licon_diff_end]}]
    gw::box $x0 [expr {$d0 - $s}] $x1 [expr {$d1 + $s}]
    erase $cont
    erase li1
    gw::rect $diff $x0 $d0 $x1 $d1
    gw::rect $cont $x0 $y0 $x1 $y1
    gw::rect li1 $x0 [expr {$y0 - $e}] $x1 [expr {$y1 + $e}]
}

# A gate contact whose licon has its lower-left corner at (cx, cy): poly around the licon,
# joined to the gate line of the column at xg, and li1 reaching 0.08 um past the licon
# along x (enc x) or along y (enc y). Returns the li1 box.
proc gw::pad {xg l cx cy enc} {
    set c [gw::r licon]
    set pe [gw::r poly_licon]
    set cx1 [expr {$cx + $c}]
    set cy1 [expr {$cy + $c}]
    set pv [gw::r poly_licon_end]
    gw::rect poly [expr {min($cx - $pe, $xg - $l / 2.0)}] [expr {$cy - $pv}] \
        [expr {max($cx1 + $pe, $xg + $l / 2.0)}] [expr {$cy1 + $pv}]
    gw::rect polycont $cx $cy $cx1 $cy1
    set e [gw::r li_licon]
    switch -- $enc {
        x { set box [list [expr {$cx - $e}] $cy [expr {$cx1 + $e}] $cy1] }
        y { set box [list $cx [expr {$cy - $e}] $cx1 [expr {$cy1 + $e}]] }
        default { error "gw::pad: enc is x or y" }
    }
    gw::rect li1 {*}$box
    return $box
}

# An mcon centred at (x, y).
proc gw::mcon {x y} {
    set h [expr {[gw::r mcon] / 2.0}]
    gw::rect mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
