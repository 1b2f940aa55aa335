# magic -dnull -noconsole -rcfile sky130A.magicrc tests/cases/yield_cases.tcl OUT

set out [lindex $argv end]
file mkdir $out
tech unlock scnfet

proc iu {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    paint $layer
}

# One case, written to OUT/NAME.gds. A standard-cell device far from the shapes gives the
# cell box its areaid.sc, so that only the case's own shapes decide its verdict.
proc case {name marker body} {
    global out
    cellname delete $name
    cellname create $name
    load $name -silent
    units internal
    snap internal
    uplevel 1 $body
    rect $marker 3.0 3.0 3.42 3.15
    property FIXED_BBOX "[iu -1.0] [iu -1.0] [iu 4.0] [iu 4.0]"
    select top cell
    gds write [file join $out $name.gds]
}

# spacings at the required value and one 0.005 um step under it
foreach {layer type required} {poly poly 0.215 diff ndiff 0.275 li li1 0.175 met1 met1 0.145} {
    foreach {suffix gap} [list at $required under [expr {$required - 0.005}]] {
        case spacing_${layer}_$suffix scnfet {
            rect $type 0 0 0.5 0.4
            rect $type [expr {0.5 + $gap}] 0 1.2 0.4
        }
    }
}

# corners are Euclidean: 0.125 um each way is 0.177 um, 0.120 um is 0.170 um
foreach {suffix step} {far 0.125 near 0.120} {
    case spacing_corner_$suffix scnfet {
        rect li1 0 0 0.4 0.4
        rect li1 [expr {0.4 + $step}] [expr {0.4 + $step}] 0.9 0.9
    }
}

# two gaps between the same two li1 shapes, 0.165 and 0.170 um, the lesser first in x, then in y
foreach {suffix gx gy} {x 0.165 0.170 y 0.170 0.165} {
    case spacing_least_$suffix scnfet {
        rect li1 0 0 0.3 1.0
        rect li1 0 1.0 1.0 1.3
        rect li1 [expr {0.3 + $gx}] 0 1.0 [expr {1.0 - $gy}]
    }
}

# mcon on li1 0.53 um long: room for two at 0.17 + 0.19 + 0.17, none at 0.525
case mcon_fits_one scnfet {
    rect li1 0 0 0.53 0.17
    rect met1 -0.06 -0.03 0.23 0.20
    rect mcon 0 0 0.17 0.17
}
case mcon_short_one scnfet {
    rect li1 0 0 0.525 0.17
    rect met1 -0.06 -0.03 0.23 0.20
    rect mcon 0 0 0.17 0.17
}
case mcon_fits_two scnfet {
    rect li1 0 0 0.53 0.17
    rect met1 -0.03 -0.06 0.56 0.23
    rect mcon 0 0 0.53 0.17
}

# Another met1 shape to the right: the pair's met1 reaches 0.56 um, so 0.145 um further
# (0.705 um) leaves room and 0.700 um does not.
foreach {suffix x} {clear 0.705 close 0.700} {
    case mcon_met1_$suffix scnfet {
        rect li1 0 0 0.53 0.17
        rect met1 -0.06 -0.03 0.23 0.20
        rect mcon 0 0 0.17 0.17
        rect met1 $x -0.2 [expr {$x + 0.3}] 0.4
    }
}

# licon on diffusion 0.29 um wide: two fit in 0.04 + 0.51 + 0.04 um of height
foreach {suffix height} {fits 0.59 short 0.585} {
    case diff_${suffix}_one scnfet {
        rect ndiff 0 0 0.29 $height
        rect ndiffc 0.06 0.04 0.23 0.21
        rect li1 0.06 -0.04 0.23 0.29
    }
}

# Beside a gate: the source region is 0.25 um tall, so a pair lies in x and needs
# 0.06 + 0.51 + 0.05 um up to the gate's edge.
foreach {suffix gate} {clear 0.62 close 0.615} {
    case diff_gate_$suffix scnfet {
        rect ndiff 0 0 1.2 0.25
        rect poly $gate -0.13 [expr {$gate + 0.15}] 0.38
        rect ndiffc 0.06 0.04 0.23 0.21
        rect li1 -0.02 0.04 0.31 0.21
    }
}

# licon on poly 0.27 um tall: two fit in 0.08 + 0.51 + 0.08 um of length
foreach {suffix length} {fits 0.67 short 0.665} {
    case poly_${suffix}_one scnfet {
        rect poly 0 0 $length 0.27
        rect polycont 0.08 0.05 0.25 0.22
        rect li1 0.0 0.05 0.33 0.22
    }
}

# the frame with and without a standard-cell device
case frame_marker scnfet {}
case frame_bare nfet {}

quit -noprompt
