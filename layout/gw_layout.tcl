namespace eval gw {
    # rails, wells and diffusion edges where sky130_fd_sc_hd has them, so rows abut
    variable frame [dict create \
        site 0.46 height 2.72 \
        rail_met1 0.24 rail_li1 0.085 \
        nwell_y0 1.305 nwell_y1 2.91 nwell_out 0.19 \
        nsdm_y0 -0.19 nsdm_y1 1.015 psdm_y0 1.355 psdm_y1 2.91 hvtp_y0 1.25 hvtp_y1 2.72 \
        ndiff_y0 0.235 pdiff_y1 2.485 \
        grid_x0 0.23 grid_y0 0.17 grid_dy 0.34]

    # kit values and the yield table's raised spacings (yield/rules.tsv)
    variable rule [dict create \
        licon 0.17 licon_gate 0.06 licon_diff_end 0.06 poly_licon 0.05 poly_licon_end 0.08 \
        li_licon 0.08 mcon 0.17 met1_mcon 0.03 met1_mcon_end 0.06 \
        li_space 0.175 poly_space 0.215 diff_space 0.275 endcap 0.13 nwell_pdiff 0.18 \
        pc_ndiff 0.195 pc_pdiff 0.24 diff_ext 0.25 poly_diff 0.075]

    variable width 0
}

proc gw::f {key} { variable frame; return [dict get $frame $key] }
proc gw::r {key} { variable rule; return [dict get $rule $key] }

# um to Magic's internal units of 0.005 um
proc gw::iu {um} { return [expr {int(round($um * 200.0))}] }

proc gw::box {x0 y0 x1 y1} {
    magic::box values [gw::iu $x0] [gw::iu $y0] [gw::iu $x1] [gw::iu $y1]
}

proc gw::rect {layer x0 y0 x1 y1} {
    gw::box $x0 $y0 $x1 $y1
    paint $layer
}

# new cell of a number of unithd sites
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

# rails, one mcon a site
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

# wells, with Magic's pwell marker that is not written to GDS
proc gw::wells {} {
    variable width
    set out [gw::f nwell_out]
    gw::rect nwell [expr {-$out}] [gw::f nwell_y0] [expr {$width + $out}] [gw::f nwell_y1]
    gw::rect pwell 0 [expr {-[gw::f rail_li1]}] $width [expr {[gw::f nwell_y0] - 0.2}]
}

# implant and threshold bands as mask hints across the whole width
proc gw::bands {} {
    variable width
    set w [gw::iu $width]
    property MASKHINTS_NSDM "0 [gw::iu [gw::f nsdm_y0]] $w [gw::iu [gw::f nsdm_y1]]"
    property MASKHINTS_PSDM "0 [gw::iu [gw::f psdm_y0]] $w [gw::iu [gw::f psdm_y1]]"
    property MASKHINTS_HVTP "0 [gw::iu [gw::f hvtp_y0]] $w [gw::iu [gw::f hvtp_y1]]"
}

# cell box: FIXED_BBOX makes Magic write areaid.sc over it
proc gw::boundary {} {
    variable width
    property FIXED_BBOX "0 0 [gw::iu $width] [gw::iu [gw::f height]]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
}

# supply and well pins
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

# port label at a point
proc gw::pin_at {name number layer x y direction use} {
    gw::box $x $y $x $y
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $number
    port $name class $direction
    port $name use $use
}

# signal pin on li1 at hd track crossing (i, j)
proc gw::pin {name number i j direction} {
    set x [expr {[gw::f grid_x0] + $i * [gw::f site]}]
    set y [expr {[gw::f grid_y0] + $j * [gw::f grid_dy]}]
    gw::pin_at $name $number li1 $x $y $direction signal
}

# label of an inner net that benches probe
proc gw::net_label {name x y} {
    gw::box $x $y $x $y
    label $name FreeSans 0.1um 0 0 0 c li1
    select clear
}

# diffusion extent of a device
proc gw::diff_x {xg l} {
    set half [expr {$l / 2.0 + [gw::r licon_gate] + [gw::r licon] + [gw::r licon_diff_end]}]
    return [list [expr {$xg - $half}] [expr {$xg + $half}]]
}

# one gencell transistor, retyped to its sc type and flattened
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
    # Erase gencell's nwell below the frame's band, because the frame draws the cell's nwell.
    if {$kind ne "nfet"} {
        gw::box [expr {$x0 - 1}] [expr {$y0 - 1}] [expr {$x0 + 3 + $l}] [gw::f nwell_y0]
        erase nwell
    }
}

proc gw::nfet {name xg w l} { gw::device nfet $name $xg $w $l }
proc gw::pfet {name xg w l} { gw::device pfethvt $name $xg $w $l }

# gate poly of a column
proc gw::gate_line {xg l y0 y1} {
    gw::rect poly [expr {$xg - $l / 2.0}] $y0 [expr {$xg + $l / 2.0}] $y1
}

# met1 track over mcons at the x centres given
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

# views under build/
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

# generator note at the top of the LEF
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

# least gate pitches: shared contact, shared contact with a width step, island break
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

# Width step at the contact that the devices at xa < xb share. The wider diffusion keeps
# 0.25 um past its gate (poly.7) and 0.075 um from the other gate (poly.4), and the contact
# keeps the narrower height, so the gates need step_pitch instead of contacted_pitch.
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

# Contact cut back to y0..y1, the rest plain diffusion, so that li1 lanes can cross the
# devices. Its li1 reaches 0.08 um past the cuts in y, or in x where enc is x, for a contact
# of two cuts whose li1 would come too near a rail or lane if it went on in y.
proc gw::trim {side x0 x1 d0 d1 y0 y1 {enc y}} {
    if {$side eq "n"} { set diff ndiff; set cont ndiffc } else { set diff pdiff; set cont pdiffc }
    set e [gw::r li_licon]
    set s [expr {$e - [gw::r licon_diff_end]}]
    gw::box $x0 [expr {$d0 - $s}] $x1 [expr {$d1 + $s}]
    erase $cont
    erase li1
    gw::rect $diff $x0 $d0 $x1 $d1
    gw::rect $cont $x0 $y0 $x1 $y1
    switch -- $enc {
        y { gw::rect li1 $x0 [expr {$y0 - $e}] $x1 [expr {$y1 + $e}] }
        x { gw::rect li1 [expr {$x0 - $e}] $y0 [expr {$x1 + $e}] $y1 }
        default { error "gw::trim: enc is x or y" }
    }
}

# Diffusion with no contact between two series gates, from x0 to x1 and y0 to y1, where no
# wire needs the node: gencell's contacts there are removed.
proc gw::uncontact {side x0 x1 y0 y1} {
    if {$side eq "n"} { set diff ndiff; set cont ndiffc } else { set diff pdiff; set cont pdiffc }
    gw::box $x0 [expr {$y0 - 0.02}] $x1 [expr {$y1 + 0.02}]
    erase $cont
    erase li1
    gw::rect $diff $x0 $y0 $x1 $y1
}

# gate contact at licon corner (cx, cy), returning its li1 box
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

# mcon centred at (x, y)
proc gw::mcon {x y} {
    set h [expr {[gw::r mcon] / 2.0}]
    gw::rect mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contact of a device w wide at x: one cut (n low at the rail's side, p high), two cuts
# with li1 tall in y or wide in x, or on a pfet one cut low for li1 that goes down.
proc gw::contact {side kind x w} {
    set x0 [expr {$x - 0.085}]
    set x1 [expr {$x + 0.085}]
    if {$side eq "n"} {
        set d0 [gw::f ndiff_y0]
        set d1 [expr {$d0 + $w}]
        set one {0.34 0.51}
        set two [list [expr {$d0 + 0.04}] [expr {$d0 + 0.55}]]
    } else {
        set d1 [gw::f pdiff_y1]
        set d0 [expr {$d1 - $w}]
        set one {2.21 2.38}
        set two [list [expr {$d1 - 0.55}] [expr {$d1 - 0.04}]]
    }
    switch "$side $kind" {
        "n one" - "p one" { gw::trim $side $x0 $x1 $d0 $d1 {*}$one }
        "n tall" - "p tall" { gw::trim $side $x0 $x1 $d0 $d1 {*}$two }
        "n wide" - "p wide" { gw::trim $side $x0 $x1 $d0 $d1 {*}$two x }
        "p low" { gw::trim p $x0 $x1 $d0 $d1 [expr {$d0 + 0.04}] [expr {$d0 + 0.21}] }
        default { error "gw::contact: $side $kind" }
    }
}

# Series node without a contact between gates ga and gb on an n strip w wide. At the least
# pitch each gencell's contact overlaps the other gate, so both gates are painted again with
# the device type unlocked, as the kit's generator does.
proc gw::series {ga gb l w} {
    set n0 [gw::f ndiff_y0]
    set h [expr {$l / 2.0}]
    gw::uncontact n [expr {$ga - $h}] [expr {$gb + $h}] $n0 [expr {$n0 + $w}]
    tech unlock scnfet
    foreach g [list $ga $gb] {
        gw::rect scnfet [expr {$g - $h}] $n0 [expr {$g + $h}] [expr {$n0 + $w}]
    }
    tech revert
}
