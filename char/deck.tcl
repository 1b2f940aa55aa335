# ngspice decks of the characteriser

namespace eval deck {
    # the kit's index for a drive of 1, in ns and pF
    variable slews {0.0100000000 0.0230506000 0.0531329000 0.1224745000 0.2823108000 0.6507428000 1.5000000000}
    variable loads {0.0005000000 0.0013177500 0.0034729300 0.0091529080 0.0241224900 0.0635748200 0.1675515000}

    # settling spans are stretched at the slow process
    variable slowdown {tt 1.0 ss 2.5 ff 0.7 sf 1.5 fs 1.5}

    variable limits_file signoff/guard_window.limits.toml

    variable keys {inputs outputs clocks function probed leakage settle loads groups timing power capacitance}
}

proc deck::fail {message} {
    return -code error -errorcode {CHAR} $message
}

proc deck::read_file {path} {
    if {![file readable $path]} {
        deck::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the cell's arcs file, a tcl dict with comments
proc deck::arcs {path} {
    variable keys
    set lines {}
    foreach line [split [deck::read_file $path] \n] {
        if {![regexp {^\s*#} $line]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        deck::fail "$path is not a dict of keys and values"
    }
    foreach key $keys {
        if {![dict exists $text $key]} {
            deck::fail "$path has no $key"
        }
    }
    foreach key [dict keys $text] {
        if {$key ni $keys} {
            deck::fail "$path has an unknown key $key"
        }
    }
    return $text
}

# kit and corners of the limits file
proc deck::limits {path} {
    set kit ""
    set corners {}
    set current ""
    foreach line [split [deck::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            set current $line
            if {$line eq {[[corner]]}} {
                lappend corners {}
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [string trim $value \"]
        if {$current eq "" && $key eq "kit"} {
            set kit $value
        } elseif {$current eq {[[corner]]}} {
            set last [lindex $corners end]
            dict set last $key $value
            lset corners end $last
        }
    }
    if {$kit ne "sky130"} {
        deck::fail "$path names kit '$kit'; the characteriser knows sky130 only"
    }
    set named {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                deck::fail "$path has a corner without $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                deck::fail "$path: corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
        dict set named [dict get $corner name] $corner
    }
    return $named
}

# port order of the one subcircuit in an extracted netlist
proc deck::ports {netlist cell} {
    set found {}
    foreach line [split [deck::read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            lappend found $name $ports
        }
    }
    if {[llength $found] != 2 || [lindex $found 0] ne $cell} {
        deck::fail "$netlist must hold exactly one subcircuit, $cell"
    }
    return [lindex $found 1]
}

# value of a boolean expression over pins, each 0 or 1
proc deck::evaluate {expression levels} {
    set code [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[deck::level {&}]}]
    set ::deck::current $levels
    if {[catch {expr [subst $code]} value]} {
        deck::fail "cannot evaluate '$expression': $value"
    }
    return [expr {$value ? 1 : 0}]
}

proc deck::level {pin} {
    variable current
    if {![dict exists $current $pin]} {
        deck::fail "pin $pin has no level"
    }
    return [dict get $current $pin]
}

# models and the cell, common to every deck
proc deck::head {title corner netlist kit} {
    set vdd [dict get $corner vdd]
    lappend lines "* $title, written by char/deck.tcl"
    lappend lines ".lib $kit/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include $netlist"
    return $lines
}

proc deck::instance {cell ports} {
    return "xdut [string tolower $ports] $cell"
}

proc deck::supplies {vdd} {
    return [list "vvgnd vgnd 0 0" "vvnb vnb 0 0" "vvpb vpb 0 $vdd" "vvpwr vpwr 0 $vdd"]
}

# count of the kit's loads that a cell's tables use, from the lightest
proc deck::columns {arcs} {
    variable loads
    set count [dict get $arcs loads]
    if {![string is integer -strict $count] || $count < 2 || $count > [llength $loads]} {
        deck::fail "loads must count 2 to [llength $loads] of the kit's loads, not '$count'"
    }
    return $count
}

# transient deck of one arc group, with side states, slews and loads in control loops
proc deck::group {cell corner group arcs netlist kit} {
    variable slews
    variable loads
    variable slowdown
    if {![dict exists $arcs groups $group]} {
        deck::fail "$cell has no arc group $group"
    }
    set spec [dict get $arcs groups $group]
    set vdd [dict get $corner vdd]
    set process [dict get $corner process]
    if {![dict exists $slowdown $process]} {
        deck::fail "no settling factor for process $process"
    }
    set factor [dict get $slowdown $process]
    set ports [deck::ports $netlist $cell]
    set inputs [dict get $arcs inputs]
    set outputs [dict get $arcs outputs]
    set sides [dict get $spec sides]
    set events [dict get $spec events]
    set start [dict get $spec start]

    # every input is moved by the events or held by the side state
    foreach side $sides {
        foreach pin $inputs {
            if {[dict exists $side $pin] == [dict exists $start $pin]} {
                deck::fail "$cell $group: input $pin must be in exactly one of start and the side state"
            }
        }
    }
    foreach event $events {
        foreach key {pin to} {
            if {![dict exists $event $key]} {
                deck::fail "$cell $group: an event has no $key"
            }
        }
        if {![dict exists $start [dict get $event pin]]} {
            deck::fail "$cell $group: event pin [dict get $event pin] has no start level"
        }
        if {[dict exists $event output] && [dict get $event output] ni $outputs} {
            deck::fail "$cell $group: [dict get $event output] is not an output"
        }
        if {[dict exists $event edge] && [dict get $event edge] ni {rise fall pulse}} {
            deck::fail "$cell $group: edge [dict get $event edge] is not rise, fall or pulse"
        }
    }

    set lines [deck::head "$cell $group at [dict get $corner name]" $corner $netlist $kit]
    lappend lines ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 trtol=0.2"
    lappend lines [deck::instance $cell $ports]
    lappend lines {*}[deck::supplies $vdd]
    foreach pin $inputs {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin $outputs {
        lappend lines "cload_[string tolower $pin] [string tolower $pin] 0 1f"
    }

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "let vdd = $vdd"
    lappend lines "let vh = vdd*0.5"
    lappend lines "let v20 = vdd*0.2"
    lappend lines "let v80 = vdd*0.8"
    lappend lines "compose slews values [lmap value $slews {format %se-9 $value}]"
    lappend lines "compose loads values [lmap value $loads {format %se-12 $value}]"
    set count [llength $sides]
    set settle [dict get $arcs settle]
    set base [expr {$factor * [dict get $settle base]}]
    set slope [expr {$factor * [dict get $settle slope]}]
    set last [llength $events]
    set columns [deck::columns $arcs]

    lappend lines "let state = 0"
    lappend lines "while state < $count"
    lappend lines "let si = 0"
    lappend lines "while si < 7"
    lappend lines "let li = 0"
    lappend lines "while li < $columns"

    # times of this point
    lappend lines "let ramp = slews\[si\]/0.6"
    lappend lines "let load = loads\[li\]"
    lappend lines "let span = ramp + ${base}e-9 + ${slope}e-9*load*1e12"
    for {set k 1} {$k <= $last + 1} {incr k} {
        lappend lines "let t$k = 0.2e-9 + [expr {$k - 1}]*span"
        lappend lines "let r$k = t$k + ramp"
    }
    lappend lines "let tstop = t[expr {$last + 1}] + 5e-12"
    lappend lines "let tmax = ramp/5"
    lappend lines "if tmax > 50e-12"
    lappend lines "let tmax = 50e-12"
    lappend lines "end"
    lappend lines "if tmax < 2e-12"
    lappend lines "let tmax = 2e-12"
    lappend lines "end"

    # side levels
    set index 0
    foreach side $sides {
        lappend lines "if state = $index"
        dict for {pin level} $side {
            set level [expr {$level * $vdd}]
            lappend lines "compose wave values 0 $level 1 $level"
            lappend lines "alter @v[string tolower $pin]\[pwl\] = wave"
        }
        lappend lines "end"
        incr index
    }

    # moving pins
    dict for {pin first} $start {
        set name [string tolower $pin]
        set level [expr {$first * $vdd}]
        set values "0 $level"
        set k 1
        foreach event $events {
            if {[dict get $event pin] eq $pin} {
                set next [expr {[dict get $event to] * $vdd}]
                append values " \$&t$k $level \$&r$k $next"
                set level $next
            }
            incr k
        }
        append values " 1 $level"
        lappend lines "compose wave values $values"
        lappend lines "alter @v$name\[pwl\] = wave"
    }
    foreach pin $outputs {
        lappend lines "alter cload_[string tolower $pin] = \$&load"
    }

    set saved {}
    foreach pin [concat $inputs $outputs] {
        lappend saved "v([string tolower $pin])"
    }
    foreach pin $inputs {
        lappend saved "i(v[string tolower $pin])"
    }
    lappend saved i(vvpwr) i(vvpb)
    lappend lines "save [join $saved]"
    lappend lines "tran 1e-12 \$&tstop 0 \$&tmax"

    # measures of each event
    # A failed measure leaves its placeholder, which run.tcl refuses.
    set k 1
    foreach event $events {
        set next [expr {$k + 1}]
        set pin [string tolower [dict get $event pin]]
        set direction [expr {[dict get $event to] ? "rise" : "fall"}]
        set measured {}
        if {[dict exists $event output]} {
            set output [string tolower [dict get $event output]]
            set edge [dict get $event edge]
            set edges [expr {$edge eq "pulse" ? {rise fall} : [list $edge]}]
            foreach out $edges {
                set low [expr {$out eq "rise" ? "v20" : "v80"}]
                set high [expr {$out eq "rise" ? "v80" : "v20"}]
                lappend lines "let delay_$out = -1e99"
                lappend lines "meas tran delay_$out trig v($pin) val=\$&vh $direction=1 td=\$&t$k targ v($output) val=\$&vh $out=1 td=\$&t$k"
                lappend lines "let slew_$out = -1e99"
                lappend lines "meas tran slew_$out trig v($output) val=\$&$low $out=1 td=\$&t$k targ v($output) val=\$&$high $out=1 td=\$&t$k"
                lappend measured "delay_${out}_[dict get $event output]" delay_$out "slew_${out}_[dict get $event output]" slew_$out
            }
        }
        foreach out $outputs {
            set name [string tolower $out]
            lappend lines "let end_$name = -1e99"
            lappend lines "meas tran end_$name find v($name) at=\$&t$next"
            lappend measured "end_$out" end_$name
        }
        foreach {measure source} {charge_power vvpwr charge_well vvpb charge_input v$pin} {
            lappend lines "let $measure = -1e99"
            lappend lines "meas tran $measure integ i([subst $source]) from=\$&t$k to=\$&t$next"
        }
        foreach {measure source} {current_power vvpwr current_well vvpb} {
            lappend lines "let $measure = -1e99"
            lappend lines "meas tran $measure find i($source) at=\$&t$next"
        }
        lappend measured charge_power charge_power charge_well charge_well charge_input charge_input \
            current_power current_power current_well current_well
        foreach {name vector} $measured {
            lappend lines "echo \"r \$&state \$&si \$&li $k $name \$&$vector\""
        }
        incr k
    }
    lappend lines "echo \"w \$&state \$&si \$&li span \$&span\""

    lappend lines "destroy all"
    lappend lines "let li = li + 1"
    lappend lines "end"
    lappend lines "let si = si + 1"
    lappend lines "end"
    lappend lines "let state = state + 1"
    lappend lines "end"
    lappend lines "echo \"done\""
    lappend lines "quit 0"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# operating-point deck of every input state, each state an instance of its own
proc deck::leakage {cell corner arcs netlist kit} {
    set vdd [dict get $corner vdd]
    set ports [deck::ports $netlist $cell]
    set inputs [dict get $arcs inputs]
    set count [expr {1 << [llength $inputs]}]
    set lines [deck::head "$cell leakage at [dict get $corner name]" $corner $netlist $kit]
    lappend lines ".option abstol=1e-15 vntol=1e-7 itl1=1000"
    set measures {}
    for {set state 0} {$state < $count} {incr state} {
        set levels [deck::levels $inputs $state]
        lappend lines ".subckt state$state"
        lappend lines [deck::instance $cell $ports]
        lappend lines {*}[deck::supplies $vdd]
        dict for {pin level} $levels {
            lappend lines "v[string tolower $pin] [string tolower $pin] 0 [expr {$level * $vdd}]"
        }
        lappend lines ".ends"
        lappend lines "xs$state state$state"
        dict for {net expression} [dict get $arcs leakage] {
            set level [expr {[deck::evaluate $expression $levels] * $vdd}]
            lappend lines ".nodeset v(xs$state.xdut.$net)=$level"
        }
        set terms [list "$vdd*i(v.xs$state.vvpwr)" "$vdd*i(v.xs$state.vvpb)"]
        dict for {pin level} $levels {
            if {$level} {
                lappend terms "$vdd*i(v.xs$state.v[string tolower $pin])"
            }
        }
        lappend measures $state "-([join $terms +])"
    }
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "option gmin=1e-15"
    lappend lines "op"
    foreach {state expression} $measures {
        lappend lines "let power = $expression"
        lappend lines "echo \"l $state \$&power\""
    }
    lappend lines "echo \"done\""
    lappend lines "quit 0"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# input levels of state number n, the first input in the highest bit
proc deck::levels {inputs state} {
    set levels {}
    set bit [llength $inputs]
    foreach pin $inputs {
        incr bit -1
        dict set levels $pin [expr {($state >> $bit) & 1}]
    }
    return $levels
}
