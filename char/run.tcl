source [file join [file dirname [info script]] deck.tcl]

namespace eval run {}

# every figure that the deck of a group must print, as state, slew, load, event and name
proc run::expected {arcs group} {
    set spec [dict get $arcs groups $group]
    set names {}
    set k 1
    foreach event [dict get $spec events] {
        set list {}
        if {[dict exists $event output]} {
            set edge [dict get $event edge]
            foreach out [expr {$edge eq "pulse" ? {rise fall} : [list $edge]}] {
                lappend list delay_${out}_[dict get $event output] slew_${out}_[dict get $event output]
            }
        }
        foreach out [dict get $arcs outputs] {
            lappend list end_$out
        }
        lappend list charge_power charge_well charge_input current_power current_well
        dict set names $k $list
        incr k
    }
    return $names
}

# ngspice's printout of a group deck, checked line by line
proc run::parse_group {text arcs group vdd} {
    set count [llength [dict get $arcs groups $group sides]]
    set expected [run::expected $arcs $group]
    set values {}
    set spans {}
    set done 0
    set error ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] && $error eq ""} {
            set error "ngspice: $line"
        }
        switch -regexp -- $line {
            {^r } {
                if {[llength $line] != 7 || ![string is double -strict [lindex $line 6]]} {
                    deck::fail "garbled line '$line'"
                }
                lassign $line - state slew load event name value
                if {$value <= -1e98} {
                    deck::fail "measure $name failed at side state $state, slew $slew, load $load, event $event"
                }
                dict set values [list $state $slew $load $event $name] $value
            }
            {^w } {
                if {[llength $line] != 6 || ![string is double -strict [lindex $line 5]]} {
                    deck::fail "garbled line '$line'"
                }
                lassign $line - state slew load - value
                dict set spans [list $state $slew $load] $value
            }
            {^done$} {
                set done 1
            }
        }
    }
    if {$error ne ""} {
        deck::fail $error
    }
    if {!$done} {
        deck::fail "ngspice stopped before the end of the deck"
    }

    # completeness and settling
    set events [dict get $arcs groups $group events]
    for {set state 0} {$state < $count} {incr state} {
        for {set slew 0} {$slew < 7} {incr slew} {
            for {set load 0} {$load < [deck::columns $arcs]} {incr load} {
                if {![dict exists $spans [list $state $slew $load]]} {
                    deck::fail "no span for side state $state, slew $slew, load $load"
                }
                dict for {event names} $expected {
                    foreach name $names {
                        if {![dict exists $values [list $state $slew $load $event $name]]} {
                            deck::fail "no $name at side state $state, slew $slew, load $load, event $event"
                        }
                    }
                    set spec [lindex $events [expr {$event - 1}]]
                    if {![dict exists $spec output]} {
                        continue
                    }
                    set output [dict get $spec output]
                    set end [dict get $values [list $state $slew $load $event end_$output]]
                    set high [expr {[dict get $spec edge] eq "rise"}]
                    if {($high && $end < 0.9 * $vdd) || (!$high && $end > 0.1 * $vdd)} {
                        deck::fail "$output did not settle after event $event at side state $state, slew $slew, load $load: $end V"
                    }
                    foreach name $names {
                        if {[string match slew_* $name] && [dict get $values [list $state $slew $load $event $name]] <= 0} {
                            deck::fail "$name is not positive at side state $state, slew $slew, load $load, event $event"
                        }
                    }
                }
            }
        }
    }
    return [dict create values $values spans $spans]
}

proc run::parse_leakage {text count} {
    set powers {}
    set done 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            deck::fail "ngspice: $line"
        }
        if {[regexp {^l } $line]} {
            if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
                deck::fail "garbled line '$line'"
            }
            dict set powers [lindex $line 1] [lindex $line 2]
        } elseif {$line eq "done"} {
            set done 1
        }
    }
    if {!$done} {
        deck::fail "ngspice stopped before the end of the deck"
    }
    for {set state 0} {$state < $count} {incr state} {
        if {![dict exists $powers $state]} {
            deck::fail "no leakage for state $state"
        }
    }
    return [dict create leakage $powers]
}

proc run::session {cell corner_name group} {
    set limits $::deck::limits_file
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        deck::fail "PDK_ROOT is not set: the kit's root must come from the environment"
    }
    set kit $::env(PDK_ROOT)
    set corners [deck::limits $limits]
    if {![dict exists $corners $corner_name]} {
        deck::fail "no corner $corner_name in $limits"
    }
    set corner [dict get $corners $corner_name]
    set arcs [deck::arcs cells/$cell/$cell.arcs]
    set netlist [file normalize build/extracted/$cell.spice]
    if {$group eq "leakage"} {
        set text [deck::leakage $cell $corner $arcs $netlist $kit]
    } else {
        set text [deck::group $cell $corner $group $arcs $netlist $kit]
    }

    # one run folder for each session
    set folder build/char/$cell/$corner_name/$group
    file delete -force $folder
    file mkdir $folder
    set channel [open $folder/deck.sp w]
    puts -nonewline $channel $text
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    set started [clock milliseconds]
    set status [catch {exec sh -c "cd $folder && ngspice -b deck.sp >ngspice.out 2>&1 </dev/null"} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        deck::fail "ngspice failed in $folder: $message"
    }
    set output [deck::read_file $folder/ngspice.out]
    if {$group eq "leakage"} {
        set result [run::parse_leakage $output [expr {1 << [llength [dict get $arcs inputs]]}]]
    } else {
        set result [run::parse_group $output $arcs $group [dict get $corner vdd]]
    }
    dict set result vdd [dict get $corner vdd]
    dict set result seconds $seconds

    # written last, so that a failed session leaves no result
    set channel [open $folder.dict.tmp w]
    puts $channel $result
    close $channel
    file rename -force $folder.dict.tmp $folder.dict
    puts "$cell $corner_name $group: [format %.1f $seconds] s"
}

proc run::main {arguments} {
    switch -- [lindex $arguments 0] {
        groups {
            set arcs [deck::arcs cells/[lindex $arguments 1]/[lindex $arguments 1].arcs]
            puts [concat [dict keys [dict get $arcs groups]] leakage]
        }
        corners {
            puts [dict keys [deck::limits $::deck::limits_file]]
        }
        default {
            if {[llength $arguments] != 3} {
                deck::fail "usage: tclsh char/run.tcl CELL CORNER GROUP | groups CELL | corners"
            }
            run::session {*}$arguments
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    if {[catch {run::main $argv} message]} {
        puts stderr "char/run.tcl: $message"
        exit 1
    }
}
