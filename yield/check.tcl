namespace eval yield {
    # layers that a row may name
    variable layers [dict create \
        65/20 diff 66/20 poly 66/44 licon 67/20 li1 67/44 mcon 68/20 met1 \
        94/20 psdm 81/4 areaid.sc 235/4 prBoundary]

    # kit cut sizes and spacings in nm (licon.1, licon.2, ct.1, ct.2)
    variable cut [dict create 66/44 {size 170 space 170} 67/44 {size 170 space 190}]

    # Kit enclosure of a cut by a layer in nm: on every side, and on two opposite sides
    # (licon.5a and 5c, licon.8 and 8a, li.5, ct.4, m1.4 and m1.5).
    variable enclosure [dict create \
        {66/44 65/20} {40 60} {66/44 66/20} {50 80} {66/44 67/20} {0 80} \
        {67/44 67/20} {0 0} {67/44 68/20} {30 60}]

    # Kit spacing in nm of a cut from layers beside its landing, A&B being the overlap of two
    # layers: a diffusion contact from the standard-cell gate (licon.11), a poly contact from
    # diffusion (licon.14) and from diffusion in psdm (licon.9 with psdm.5a).
    variable keepout [dict create \
        {66/44 65/20} {{66/20 50}} \
        {66/44 66/20} {{65/20 190} {65/20&94/20 235}}]

    variable columns {id kind kit_rule layers minimum required unit reason}
}

proc yield::fail {message} {
    return -code error -errorcode YIELD $message
}

# um text to nm
proc yield::nm {text where} {
    if {![string is double -strict $text] || $text < 0} {
        yield::fail "$where: '$text' is not a length in um"
    }
    set value [expr {$text * 1000.0}]
    if {abs($value - round($value)) > 1e-6} {
        yield::fail "$where: $text um is off the 1 nm grid"
    }
    return [expr {int(round($value))}]
}

proc yield::um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }

proc yield::layer {text where} {
    variable layers
    if {![dict exists $layers $text]} { yield::fail "$where: unknown layer '$text'" }
    return $text
}

# table rows as dicts
proc yield::read_table {path} {
    variable columns
    variable cut
    variable enclosure
    if {![file readable $path]} { yield::fail "$path: rule table missing or unreadable" }
    set in [open $path r]
    set lines [split [read $in] \n]
    close $in
    set rows {}
    set header 0
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} { yield::fail "$where: header is not '[join $columns {, }]'" }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            yield::fail "$where: [llength $fields] fields, [llength $columns] expected"
        }
        set row [dict create]
        foreach key $columns value $fields { dict set row $key $value }
        set id [dict get $row id]
        if {![regexp {^[a-z][a-z0-9_]*$} $id]} { yield::fail "$where: bad rule id '$id'" }
        foreach other $rows {
            if {[dict get $other id] eq $id} { yield::fail "$where: rule $id given twice" }
        }
        set words [dict get $row layers]
        switch -- [dict get $row kind] {
            contact {
                if {[llength $words] != 5 || [lindex $words 1] ne "on" || [lindex $words 3] ne "under"} {
                    yield::fail "$where: contact layers are 'CUT on LOWER under UPPER', not '$words'"
                }
                foreach index {0 2 4} { yield::layer [lindex $words $index] $where }
                lassign $words c - lower - upper
                if {![dict exists $cut $c] || ![dict exists $enclosure [list $c $lower]] \
                        || ![dict exists $enclosure [list $c $upper]]} {
                    yield::fail "$where: no kit figures for $c on $lower under $upper"
                }
                set required [dict get $row required]
                if {![string is integer -strict $required] || $required < 2 || [dict get $row unit] ne "cuts"} {
                    yield::fail "$where: a contact row requires 2 or more cuts"
                }
                if {![string is integer -strict [dict get $row minimum]] || [dict get $row minimum] > $required} {
                    yield::fail "$where: the kit's minimum is a number of cuts no more than the required"
                }
                dict set row cut $c
                dict set row lower $lower
                dict set row upper $upper
            }
            spacing {
                if {[llength $words] != 1} { yield::fail "$where: a spacing row names one layer" }
                dict set row layer [yield::layer $words $where]
                if {[dict get $row unit] ne "um"} { yield::fail "$where: a spacing row is in um" }
                dict set row space [yield::nm [dict get $row required] $where]
                if {[dict get $row space] < [yield::nm [dict get $row minimum] $where]} {
                    yield::fail "$where: the required spacing is below the kit's minimum"
                }
            }
            frame {
                if {[llength $words] != 1} { yield::fail "$where: a frame row names one layer" }
                dict set row layer [yield::layer $words $where]
                if {[dict get $row required] ne "box" || [dict get $row minimum] ne "box"} {
                    yield::fail "$where: a frame row requires 'box'"
                }
            }
            default { yield::fail "$where: unknown rule kind '[dict get $row kind]'" }
        }
        lappend rows $row
    }
    if {!$header} { yield::fail "$path: no header line" }
    if {[llength $rows] == 0} { yield::fail "$path: no rules" }

    # the upper layer of a contact row grows only as far as a spacing row allows
    set spaced [lmap row $rows { if {[dict get $row kind] ne "spacing"} continue; dict get $row layer }]
    foreach row $rows {
        if {[dict get $row kind] eq "contact" && [dict get $row upper] ni $spaced} {
            yield::fail "$path: rule [dict get $row id] has no spacing row for [dict get $row upper]"
        }
    }
    return $rows
}

# GDS real of 8 bytes: sign, excess-64 exponent of 16, 56-bit fraction
proc yield::real8 {bytes} {
    binary scan $bytes cu first
    binary scan $bytes Wu word
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set fraction [expr {($word & 0x00ffffffffffffff) / double(1 << 56)}]
    return [expr {$sign * $fraction * pow(16.0, $exponent)}]
}

# rectangles of a rectilinear polygon, band by band
proc yield::polygon_rects {points where} {
    set edges {}
    set ys {}
    set n [expr {[llength $points] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {$x0 == $x1} {
            if {$y0 != $y1} { lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]] }
        } elseif {$y0 != $y1} {
            yield::fail "$where: polygon with an edge that is not horizontal or vertical"
        }
        lappend ys $y0
    }
    if {[lrange $points 0 1] ne [lrange $points end-1 end]} { yield::fail "$where: polygon is not closed" }
    set ys [lsort -integer -unique $ys]
    set rects {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set xs {}
        foreach edge $edges {
            lassign $edge x e0 e1
            if {$e0 <= $ya && $e1 >= $yb} { lappend xs $x }
        }
        set xs [lsort -integer $xs]
        if {[llength $xs] % 2} { yield::fail "$where: polygon is not closed" }
        foreach {xa xb} $xs {
            if {$xb > $xa} { lappend rects [list $xa $ya $xb $yb] }
        }
    }
    return $rects
}

# shapes of one structure: dict of layer to rectangles in nm
proc yield::read_gds {path cell} {
    if {![file readable $path]} { yield::fail "$path: layout missing or unreadable" }
    set in [open $path rb]
    set data [read $in]
    close $in
    set size [string length $data]
    set shapes [dict create]
    set scale 0
    set name ""
    set found 0
    set element ""
    set pos 0
    while {1} {
        if {$pos + 4 > $size} { yield::fail "$path: ends before ENDLIB" }
        binary scan $data @${pos}Sucucu length type kind
        if {$length < 4 || $length % 2 || $pos + $length > $size} {
            yield::fail "$path: garbled record at byte $pos"
        }
        set body [string range $data [expr {$pos + 4}] [expr {$pos + $length - 1}]]
        set where "$path: byte $pos"
        incr pos $length
        switch -- $type {
            3 { set scale [expr {[yield::real8 [string range $body 8 15]] * 1e9}] }
            4 break
            5 { set name "" }
            6 { set name [string trimright $body \0] }
            7 { set name "" }
            8 { set element boundary; set layer ""; set datatype ""; set points {} }
            12 { set element text }
            9 - 10 - 11 - 21 - 45 {
                if {$name eq $cell} { yield::fail "$where: $cell holds a path, reference, node or box; the checker reads flat boundaries" }
                set element other
            }
            13 { binary scan $body S layer }
            14 { binary scan $body S datatype }
            16 { binary scan $body I* points }
            17 {
                if {$element eq "boundary" && $name eq $cell} {
                    if {$scale <= 0} { yield::fail "$where: no UNITS record before the shapes" }
                    set coordinates {}
                    foreach value $points {
                        set v [expr {$value * $scale}]
                        if {abs($v - round($v)) > 1e-6} { yield::fail "$where: point off the 1 nm grid" }
                        lappend coordinates [expr {int(round($v))}]
                    }
                    if {[llength $coordinates] < 8} { yield::fail "$where: boundary with fewer than 4 points" }
                    dict lappend shapes $layer/$datatype {*}[yield::polygon_rects $coordinates $where]
                }
                set element ""
            }
        }
        if {$name eq $cell} { set found 1 }
    }
    if {!$found} { yield::fail "$path: no structure named $cell" }
    return $shapes
}

proc yield::rects {shapes layer} {
    if {[dict exists $shapes $layer]} { return [dict get $shapes $layer] }
    return {}
}

# one shape: overlapping or sharing an edge; a touch at a corner only is two shapes
proc yield::joined {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set ix [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set iy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$ix >= 0 && $iy >= 0 && ($ix > 0 || $iy > 0)}]
}

# shape number of each rectangle
proc yield::shapes_of {rects} {
    set n [llength $rects]
    set parent {}
    for {set i 0} {$i < $n} {incr i} { lappend parent $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[yield::joined [lindex $rects $i] [lindex $rects $j]]} {
                set a [yield::root $parent $i]
                set b [yield::root $parent $j]
                if {$a != $b} { lset parent $b $a }
            }
        }
    }
    set owner {}
    for {set i 0} {$i < $n} {incr i} { lappend owner [yield::root $parent $i] }
    return $owner
}

proc yield::root {parent i} {
    while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
    return $i
}

proc yield::intersect {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x0 [expr {max($ax0, $bx0)}]
    set y0 [expr {max($ay0, $by0)}]
    set x1 [expr {min($ax1, $bx1)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$x1 > $x0 && $y1 > $y0} { return [list $x0 $y0 $x1 $y1] }
    return {}
}

proc yield::bbox {rects} {
    set box [lindex $rects 0]
    foreach r $rects {
        lassign $box x0 y0 x1 y1
        lassign $r a0 b0 a1 b1
        set box [list [expr {min($x0, $a0)}] [expr {min($y0, $b0)}] [expr {max($x1, $a1)}] [expr {max($y1, $b1)}]]
    }
    return $box
}

# the parts of a window that no rectangle covers
proc yield::holes {window rects} {
    lassign $window wx0 wy0 wx1 wy1
    set inside {}
    set xs [list $wx0 $wx1]
    set ys [list $wy0 $wy1]
    foreach r $rects {
        set c [yield::intersect $r $window]
        if {$c eq ""} { continue }
        lappend inside $c
        lassign $c x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set holes {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            set covered 0
            foreach c $inside {
                lassign $c x0 y0 x1 y1
                if {$x0 <= $xa && $x1 >= $xb && $y0 <= $ya && $y1 >= $yb} { set covered 1; break }
            }
            if {!$covered} { lappend holes [list $xa $ya $xb $yb] }
        }
    }
    return $holes
}

# Is there room for two cuts on a landing? A pair with its lower-left corner at q is barred
# where its footprint, grown by the lower layer's enclosure, overlaps a hole of that layer
# or of the landing; where it comes nearer than the kit's spacing to a cut of another
# landing or to the keep-out layer; and where the upper layer, grown to enclose the pair,
# comes nearer than the table's spacing to another shape of that layer. Distances are taken
# as boxes, not circles, so corners bar a little more than the kit does. Barred sets are
# open, so the candidate corners are their edges, the window's bounds and the midpoints.
proc yield::room {landing context} {
    dict with context {}
    set window [yield::bbox $landing]
    lassign $window wx0 wy0 wx1 wy1
    set margin [expr {$upper_space + $space + 400}]
    set grown [list [expr {$wx0 - $margin}] [expr {$wy0 - $margin}] [expr {$wx1 + $margin}] [expr {$wy1 + $margin}]]
    set lower_holes [yield::holes $grown $lower]
    set landing_holes [yield::holes $window $landing]
    set near_keeps [lmap k $keeps { list [yield::near [lindex $k 0] $grown] [lindex $k 1] }]
    set near_cuts [yield::near $cuts $grown]
    set near_upper [yield::near $upper $grown]
    set long [expr {2 * $size + $space}]
    foreach footprint [list [list $long $size] [list $size $long]] {
        lassign $footprint fw fh
        if {$wx1 - $wx0 < $fw || $wy1 - $wy0 < $fh} { continue }
        foreach lo [list [list $lo_dir $lo_all] [list $lo_all $lo_dir]] {
            foreach up [list [list $up_dir $up_all] [list $up_all $up_dir]] {
                lassign $up ux uy
                set groups [list \
                    [list $lower_holes $lo] \
                    [list $landing_holes {0 0}] \
                    [list $near_cuts [list $space $space]] \
                    [list $near_upper [list [expr {$ux + $upper_space}] [expr {$uy + $upper_space}]]]]
                foreach k $near_keeps {
                    lassign $k rects distance
                    lappend groups [list $rects [list $distance $distance]]
                }
                set barred {}
                foreach group $groups {
                    lassign $group rects grow
                    lassign $grow gx gy
                    foreach r $rects {
                        lassign $r x0 y0 x1 y1
                        lappend barred [list [expr {$x0 - $fw - $gx}] [expr {$y0 - $fh - $gy}] \
                            [expr {$x1 + $gx}] [expr {$y1 + $gy}]]
                    }
                }
                if {[yield::free $barred $wx0 $wy0 [expr {$wx1 - $fw}] [expr {$wy1 - $fh}]]} { return 1 }
            }
        }
    }
    return 0
}

# rectangles of the overlap of layers
proc yield::overlap_rects {shapes layers} {
    set rects [yield::rects $shapes [lindex $layers 0]]
    foreach layer [lrange $layers 1 end] {
        set next {}
        foreach a $rects {
            foreach b [yield::rects $shapes $layer] {
                set piece [yield::intersect $a $b]
                if {$piece ne ""} { lappend next $piece }
            }
        }
        set rects $next
    }
    return $rects
}

proc yield::near {rects window} {
    set out {}
    foreach r $rects {
        if {[yield::intersect $r $window] ne ""} { lappend out $r }
    }
    return $out
}

# a corner in the closed box qx0..qx1, qy0..qy1 outside every open barred box
proc yield::free {barred qx0 qy0 qx1 qy1} {
    set xs [list $qx0 $qx1]
    set ys [list $qy0 $qy1]
    foreach b $barred {
        lassign $b x0 y0 x1 y1
        foreach x [list $x0 $x1] { if {$x > $qx0 && $x < $qx1} { lappend xs $x } }
        foreach y [list $y0 $y1] { if {$y > $qy0 && $y < $qy1} { lappend ys $y } }
    }
    foreach x [yield::candidates $xs] {
        foreach y [yield::candidates $ys] {
            set open 1
            foreach b $barred {
                lassign $b x0 y0 x1 y1
                if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} { set open 0; break }
            }
            if {$open} { return 1 }
        }
    }
    return 0
}

# sorted values and the midpoints between them, doubled so that midpoints stay integers
proc yield::candidates {values} {
    set values [lsort -integer -unique $values]
    set out {}
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        lappend out [expr {2 * $a}] [expr {$a + $b}]
    }
    lappend out [expr {2 * [lindex $values end]}]
    return [lmap v $out { expr {$v / 2.0} }]
}

# lower layer less the keep-out layer, as rectangles
proc yield::less {rects minus} {
    set out {}
    foreach r $rects {
        lappend out {*}[yield::holes $r [yield::near $minus $r]]
    }
    return $out
}

proc yield::centre {r} {
    lassign $r x0 y0 x1 y1
    return "([yield::um [expr {($x0 + $x1) / 2}]], [yield::um [expr {($y0 + $y1) / 2}]])"
}

# A landing is one shape of the lower layer less the keep-out layer: a source or drain
# region of diffusion, a piece of field poly, an li1 shape. A landing with one cut breaks
# the row when two fit, the upper layer being free to grow.
proc yield::check_contact {shapes row spacing result} {
    upvar 1 $result r
    variable cut
    variable enclosure
    variable keepout
    set id [dict get $row id]
    set c [dict get $row cut]
    set cuts [yield::rects $shapes $c]
    set lower [yield::rects $shapes [dict get $row lower]]
    set upper_layer [dict get $row upper]
    set upper [yield::rects $shapes $upper_layer]
    set keeps {}
    set key [list $c [dict get $row lower]]
    if {[dict exists $keepout $key]} {
        foreach pair [dict get $keepout $key] {
            lassign $pair layers distance
            lappend keeps [list [yield::overlap_rects $shapes [split $layers &]] $distance]
        }
    }
    set region [yield::less $lower [concat {*}[lmap k $keeps { lindex $k 0 }]]]
    set owner [yield::shapes_of $region]
    set upper_owner [yield::shapes_of $upper]
    set count [dict create]
    set members [dict create]
    foreach k $cuts {
        set landing ""
        foreach piece $region o $owner {
            if {[yield::intersect $piece $k] ne ""} { set landing $o; break }
        }
        if {$landing eq ""} { continue }
        set above ""
        foreach u $upper o $upper_owner {
            if {[yield::intersect $u $k] ne ""} { set above $o; break }
        }
        if {$above eq ""} {
            lappend r(broken) "$id at [yield::centre $k] um: cut with no [yield::name $upper_layer] over it"
            continue
        }
        dict incr count $landing
        dict lappend members $landing [list $k $above]
    }
    dict for {landing n} $count {
        if {$n >= 2} { incr r(doubled); continue }
        lassign [lindex [dict get $members $landing] 0] k above
        set rects {}
        foreach piece $region o $owner { if {$o == $landing} { lappend rects $piece } }
        set others {}
        foreach other $cuts { if {$other ne $k} { lappend others $other } }
        set apart {}
        foreach u $upper o $upper_owner { if {$o != $above} { lappend apart $u } }
        lassign [dict get $enclosure $key] lo_all lo_dir
        lassign [dict get $enclosure [list $c $upper_layer]] up_all up_dir
        set context [dict create \
            size [dict get $cut $c size] space [dict get $cut $c space] \
            lo_all $lo_all lo_dir $lo_dir up_all $up_all up_dir $up_dir \
            lower $lower keeps $keeps cuts $others \
            upper $apart upper_space [dict get $spacing $upper_layer]]
        if {[yield::room $rects $context]} {
            lassign [yield::bbox $rects] bx0 by0 bx1 by1
            lappend r(broken) [format "%s at %s um: one cut on a %s by %s um landing with room for two" \
                $id [yield::centre $k] [yield::um [expr {$bx1 - $bx0}]] [yield::um [expr {$by1 - $by0}]]]
        } else {
            incr r(single)
        }
    }
}

proc yield::name {layer} {
    variable layers
    return [dict get $layers $layer]
}

# the least gap between each two shapes, Euclidean at corners
proc yield::check_spacing {shapes row result} {
    upvar 1 $result r
    variable layers
    set id [dict get $row id]
    set layer [dict get $row layer]
    set space [dict get $row space]
    set rects [yield::rects $shapes $layer]
    set owner [yield::shapes_of $rects]
    set least [dict create]
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set a [lindex $owner $i]
            set b [lindex $owner $j]
            if {$a == $b} { continue }
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
            set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
            set d2 [expr {$dx * $dx + $dy * $dy}]
            if {$d2 >= $space * $space} { continue }
            set pair [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
            if {[dict exists $least $pair] && [lindex [dict get $least $pair] 0] <= $d2} { continue }
            set x [expr {(max($ax0, $bx0) + min($ax1, $bx1)) / 2.0}]
            set y [expr {(max($ay0, $by0) + min($ay1, $by1)) / 2.0}]
            dict set least $pair [list $d2 $x $y]
        }
    }
    dict for {pair found} $least {
        lassign $found d2 x y
        lappend r(broken) [format "%s at (%s, %s) um: %s um between two %s shapes, %s um required" \
            $id [yield::um $x] [yield::um $y] [yield::um [expr {sqrt($d2)}]] \
            [dict get $layers $layer] [yield::um $space]]
    }
}

# the marker covers the cell box, the prBoundary, and nothing outside it
proc yield::check_frame {shapes row result} {
    upvar 1 $result r
    variable layers
    set id [dict get $row id]
    set bounds [yield::rects $shapes 235/4]
    if {[llength $bounds] != 1} {
        lappend r(broken) "$id: [llength $bounds] cell boxes on 235/4, one expected"
        return
    }
    set box [lindex $bounds 0]
    set marker [yield::rects $shapes [dict get $row layer]]
    set holes [yield::holes $box $marker]
    if {[llength $holes] > 0} {
        lassign [yield::bbox $holes] x0 y0 x1 y1
        lappend r(broken) [format "%s at (%s, %s) um: %s leaves part of the cell box bare" $id \
            [yield::um [expr {($x0 + $x1) / 2}]] [yield::um [expr {($y0 + $y1) / 2}]] \
            [dict get $layers [dict get $row layer]]]
    }
    lassign $box bx0 by0 bx1 by1
    foreach m $marker {
        lassign $m x0 y0 x1 y1
        if {$x0 < $bx0 || $y0 < $by0 || $x1 > $bx1 || $y1 > $by1} {
            lappend r(broken) [format "%s at (%s, %s) um: %s outside the cell box" $id \
                [yield::um [expr {($x0 + $x1) / 2}]] [yield::um [expr {($y0 + $y1) / 2}]] \
                [dict get $layers [dict get $row layer]]]
            break
        }
    }
}

# report lines of one cell; the first is the cell's verdict
proc yield::check_cell {rows shapes cell} {
    array set result {doubled 0 single 0 broken {}}
    set spacing [dict create]
    foreach row $rows {
        if {[dict get $row kind] eq "spacing"} { dict set spacing [dict get $row layer] [dict get $row space] }
    }
    foreach row $rows {
        switch -- [dict get $row kind] {
            contact { yield::check_contact $shapes $row $spacing result }
            spacing { yield::check_spacing $shapes $row result }
            frame { yield::check_frame $shapes $row result }
        }
    }
    set verdict [expr {[llength $result(broken)] ? "fail" : "pass"}]
    set line "$cell $verdict: $result(doubled) doubled and $result(single) single landings, [llength $rows] rules"
    if {[llength $result(broken)]} { append line ", [llength $result(broken)] broken" }
    return [list $line {*}[lmap b $result(broken) { string cat "  " $b }]]
}

proc yield::main {arguments} {
    set table yield/rules.tsv
    set library cells
    set gds build/gds
    set out build/yield
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -table - -library - -gds - -out {
                if {![llength $arguments]} { yield::fail "$word needs a value" }
                set arguments [lassign $arguments value]
                set [string range $word 1 end] $value
            }
            default {
                if {[string index $word 0] eq "-"} { yield::fail "unknown option $word" }
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} { yield::fail "usage: check.tcl ?-table T? ?-library DIR? ?-gds DIR? ?-out DIR? CELL ..." }
    set rows [yield::read_table $table]
    set status 0
    file mkdir $out
    foreach cell $cells {
        if {![file exists [file join $library $cell $cell.tcl]]} {
            yield::fail "$cell: not a cell of the library in $library"
        }
        set shapes [yield::read_gds [file join $gds $cell.gds] $cell]
        set lines [yield::check_cell $rows $shapes $cell]
        if {[string match "* fail:*" [lindex $lines 0]]} { set status 1 }
        set report [open [file join $out $cell.txt] w]
        puts $report [join $lines \n]
        close $report
        puts [join $lines \n]
    }
    return $status
}

set script [lsearch -exact $argv [info script]]
if {$script < 0} {
    puts stderr "yield: ERROR: cannot find the arguments after [info script]"
    exit 2
}
if {[catch {yield::main [lrange $argv [expr {$script + 1}] end]} status options]} {
    if {[dict get $options -errorcode] eq "YIELD"} {
        puts stderr "yield: ERROR: $status"
    } else {
        puts stderr "yield: ERROR: $status\n[dict get $options -errorinfo]"
    }
    exit 2
}
exit $status
