#!/usr/bin/env tclsh

source [file join [file dirname [info script]] deck.tcl]

# the table point of every delay, the third slew and the third load
set slew [format %g [lindex $deck::slews 2]]
set load [format %g [lindex $deck::loads 2]]
set marks [list ( ) "\{" "\}" : \; ,]

proc fail {message} {
    puts stderr "specify.tcl: $message"
    exit 1
}

proc unquote {word} {
    if {[string index $word 0] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

# liberty tokens
proc tokenize {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\[ \t]*\r?\n} $text " " text
    set ::tokens {}
    set at 0
    foreach pair [regexp -all -indices -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text] {
        lassign $pair first last
        if {[string trim [string range $text $at [expr {$first - 1}]]] ne ""} {
            fail "$::liberty_name: unreadable text at character $at"
        }
        lappend ::tokens [string range $text $first $last]
        set at [expr {$last + 1}]
    }
    if {[string trim [string range $text $at end]] ne ""} {
        fail "$::liberty_name: unreadable text at character $at"
    }
    set ::at 0
}

proc next_token {} {
    if {$::at >= [llength $::tokens]} {
        fail "$::liberty_name ends inside a statement"
    }
    set token [lindex $::tokens $::at]
    incr ::at
    return $token
}

# liberty statements
# Each statement is {attribute NAME VALUE}, {complex NAME ARGUMENTS} or {group NAME ARGUMENTS BODY}.
proc statements {inside} {
    set body {}
    while {$::at < [llength $::tokens]} {
        set name [next_token]
        if {$name eq "\}" && $inside} {
            return $body
        }
        if {$name in $::marks} {
            fail "$::liberty_name: unexpected '$name' (token [expr {$::at - 1}])"
        }
        set mark [next_token]
        if {$mark eq ":"} {
            set value {}
            while {[set token [next_token]] ne ";"} {
                if {$token in $::marks} {
                    fail "$::liberty_name: unexpected '$token' in the value of $name"
                }
                lappend value [unquote $token]
            }
            lappend body [list attribute $name [join $value " "]]
        } elseif {$mark eq "("} {
            set arguments {}
            while {[set token [next_token]] ne ")"} {
                if {$token eq ","} {
                    continue
                }
                if {$token in $::marks} {
                    fail "$::liberty_name: unexpected '$token' in the arguments of $name"
                }
                lappend arguments [unquote $token]
            }
            set token [lindex $::tokens $::at]
            if {$token eq "\{"} {
                incr ::at
                lappend body [list group $name $arguments [statements 1]]
            } else {
                if {$token eq ";"} {
                    incr ::at
                }
                lappend body [list complex $name $arguments]
            }
        } else {
            fail "$::liberty_name: unexpected '$mark' after $name"
        }
    }
    if {$inside} {
        fail "$::liberty_name ends inside a group"
    }
    return $body
}

proc groups {body kind} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $kind} {
            lappend found $statement
        }
    }
    return $found
}

proc attribute {body name} {
    foreach statement $body {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return ""
}

proc complex {body name} {
    foreach statement $body {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [list [lindex $statement 2]]
        }
    }
    return {}
}

# table numbers
proc numbers {rows where} {
    set found {}
    foreach row $rows {
        set words {}
        foreach word [split $row ,] {
            set word [string trim $word]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
                fail "$where: '$word' is not a number"
            }
            lappend words $word
        }
        lappend found $words
    }
    return $found
}

proc position {words wanted where} {
    set at 0
    foreach word [concat {*}$words] {
        if {abs($word - $wanted) <= 1e-6 * $wanted} {
            return $at
        }
        incr at
    }
    fail "$where has no point at $wanted"
}

# delay at the stated point
proc delay {table where} {
    set body [lindex $table 3]
    foreach name {index_1 index_2 values} {
        set found [complex $body $name]
        if {![llength $found]} {
            fail "$where has no $name of its own"
        }
        set $name [numbers [lindex $found 0] "$where $name"]
    }
    set slews [concat {*}$index_1]
    set loads [concat {*}$index_2]
    set row [position $index_1 $::slew "$where index_1"]
    set column [position $index_2 $::load "$where index_2"]
    set count [llength [concat {*}$values]]
    if {$count != [llength $slews] * [llength $loads]} {
        fail "$where holds $count values for [llength $slews] by [llength $loads] points"
    }
    if {[llength $values] > 1} {
        if {[llength $values] != [llength $slews]} {
            fail "$where holds [llength $values] rows for [llength $slews] slews"
        }
        foreach line $values {
            if {[llength $line] != [llength $loads]} {
                fail "$where holds a row of [llength $line] values for [llength $loads] loads"
            }
        }
    }
    return [lindex [concat {*}$values] [expr {$row * [llength $loads] + $column}]]
}

# one path a timing group
# An arc with one table is an edge-sensitive path whose output moves one way only, as
# gw_dor4_1's inputs, which can only raise X.
proc path {from to rise fall timing} {
    set sense [attribute $timing timing_sense]
    set type [attribute $timing timing_type]
    if {$rise ne "" && $fall ne ""} {
        set delays "$rise, $fall"
        set target $to
        set edge ""
    } else {
        set raising [expr {$rise ne ""}]
        set delays [expr {$raising ? "$rise, $rise" : "$fall, $fall"}]
        set target "($to +: 1'b$raising)"
        set edge ""
        if {$type eq "rising_edge"} {
            set edge "posedge "
        } elseif {$type eq "falling_edge"} {
            set edge "negedge "
        } elseif {$sense eq "positive_unate"} {
            set edge [expr {$raising ? "posedge " : "negedge "}]
        } elseif {$sense eq "negative_unate"} {
            set edge [expr {$raising ? "negedge " : "posedge "}]
        }
    }
    set arrow [expr {[llength $from] > 1 ? "*>" : "=>"}]
    return "        ($edge[join $from {, }] $arrow $target) = ($delays);"
}

# arguments
if {$argc != 4} {
    puts stderr "usage: tclsh char/specify.tcl CELL LIBERTY MODEL OUT"
    exit 1
}
lassign $argv cell liberty model out
set liberty_name [file tail $liberty]
foreach path [list $liberty $model] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
set file [open $liberty]
set text [read $file]
close $file
set file [open $model]
set model_text [read $file]
close $file

# library and cell
tokenize $text
set top [statements 0]
if {[llength $top] != 1 || [lindex $top 0 1] ne "library"} {
    fail "$liberty_name holds no single library group"
}
set library [lindex $top 0 3]
if {[attribute $library time_unit] ne "1ns"} {
    fail "$liberty_name has time_unit '[attribute $library time_unit]', and the models count in 1ns"
}
set found {}
foreach group [groups $library cell] {
    if {[lindex $group 2] eq [list $cell]} {
        lappend found $group
    }
}
if {[llength $found] != 1} {
    fail "$liberty_name holds [llength $found] cells named $cell"
}
set cell_body [lindex $found 0 3]
set pins {}
foreach group [groups $cell_body pin] {
    lappend pins {*}[lindex $group 2]
}

# model
if {![regexp "\\mmodule\\s+$cell\\M" $model_text]} {
    fail "$model holds no module $cell"
}
if {![regexp {`timescale\s+1\s*ns\s*/} $model_text]} {
    fail "$model does not count in 1ns"
}
if {[regexp -line {^[ \t]*(end)?specify\M} $model_text]} {
    fail "$model holds a specify block already"
}
set ends [regexp -all -line -indices -inline {^[ \t]*endmodule\M} $model_text]
if {[llength $ends] != 1} {
    fail "$model holds [llength $ends] endmodule lines"
}
set insert [lindex $ends 0 0]

# paths
set lines {}
foreach group [groups $cell_body pin] {
    set body [lindex $group 3]
    if {[attribute $body direction] ni {output inout}} {
        continue
    }
    foreach to [lindex $group 2] {
        foreach timing [groups $body timing] {
            set timing_body [lindex $timing 3]
            set from [attribute $timing_body related_pin]
            if {![llength $from]} {
                fail "$cell: a timing group of $to has no related_pin"
            }
            foreach pin [concat $from $to] {
                if {$pin ni $pins} {
                    fail "$cell: pin $pin is not in $liberty_name"
                }
                if {![regexp "\\m$pin\\M" $model_text]} {
                    fail "$cell: pin $pin is not in $model"
                }
            }
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set tables [groups $timing_body $kind]
                if {[llength $tables] > 1} {
                    fail "$cell: the arc from [join $from {, }] to $to holds [llength $tables] ${kind}s"
                }
                if {[llength $tables]} {
                    lappend delays [delay [lindex $tables 0] "$cell $kind from [join $from {, }] to $to"]
                } else {
                    lappend delays ""
                }
            }
            if {[join $delays ""] eq ""} {
                fail "$cell: the arc from [join $from {, }] to $to has no cell_rise or cell_fall"
            }
            lappend lines [path $from $to {*}$delays $timing_body]
        }
    }
}
if {![llength $lines]} {
    fail "$cell: no output pin of $liberty_name has a timing group"
}

# generated model
set head "// generated by char/specify.tcl from $liberty_name at slew $slew ns, load $load pF; edit $cell.model.v instead"
set block "\n    specify\n[join $lines \n]\n    endspecify\n"
set part "$out.part"
if {[catch {
    set file [open $part w]
    puts -nonewline $file "$head\n[string range $model_text 0 [expr {$insert - 1}]]$block[string range $model_text $insert end]"
    close $file
    file rename -force $part $out
} message]} {
    file delete $part
    fail "cannot write $out: $message"
}
