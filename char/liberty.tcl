source [file join [file dirname [info script]] deck.tcl]

namespace eval liberty {
    # table point of the input capacitance and the input pin energy, as slew and load index
    variable capacitance_point {2 2}
    variable quiet_load 0
}

proc liberty::number {value} {
    return [format %.10f $value]
}

proc liberty::result {cell corner group} {
    set path build/char/$cell/$corner/$group.dict
    set result [deck::read_file $path]
    if {[catch {dict size $result}]} {
        deck::fail "$path is not a dict"
    }
    return $result
}

proc liberty::value {result key} {
    if {![dict exists $result values $key]} {
        deck::fail "no figure for $key"
    }
    return [dict get $result values $key]
}

# supply energy of one event beyond leakage, in J
proc liberty::energy {result state slew load event vdd} {
    set charge [expr {[liberty::value $result [list $state $slew $load $event charge_power]] \
        + [liberty::value $result [list $state $slew $load $event charge_well]]}]
    set current [expr {[liberty::value $result [list $state $slew $load $event current_power]] \
        + [liberty::value $result [list $state $slew $load $event current_well]]}]
    set span [dict get $result spans [list $state $slew $load]]
    return [expr {-$vdd * $charge + $vdd * $current * $span}]
}

# the slowest side state at each point, with its delay, slew and internal energy
proc liberty::worst {results edge output vdd columns} {
    set table {}
    for {set slew 0} {$slew < 7} {incr slew} {
        for {set load 0} {$load < $columns} {incr load} {
            set best {}
            foreach {result event} $results {
                set count [llength [dict get $result sides]]
                for {set state 0} {$state < $count} {incr state} {
                    set delay [liberty::value $result [list $state $slew $load $event delay_${edge}_$output]]
                    if {$best eq "" || $delay > [lindex $best 0]} {
                        set transition [liberty::value $result [list $state $slew $load $event slew_${edge}_$output]]
                        set energy [liberty::energy $result $state $slew $load $event $vdd]
                        set best [list $delay $transition $energy]
                    }
                }
            }
            dict set table [list $slew $load] $best
        }
    }
    return $table
}

proc liberty::index {values} {
    return "\"[join [lmap value $values {liberty::number $value}] {, }]\""
}

# a table of 7 slews by the cell's loads, of the delay, slew or energy that column picks
proc liberty::table {indent name template table column scale offset columns} {
    variable ::deck::slews
    variable ::deck::loads
    set pad [string repeat " " $indent]
    lappend lines "$pad$name (\"$template\") \{"
    lappend lines "$pad    index_1([liberty::index $slews]);"
    lappend lines "$pad    index_2([liberty::index [lrange $loads 0 $columns-1]]);"
    set rows {}
    for {set slew 0} {$slew < 7} {incr slew} {
        set row {}
        for {set load 0} {$load < $columns} {incr load} {
            set value [lindex [dict get $table [list $slew $load]] $column]
            set offset_value [expr {[llength $offset] ? [lindex $offset $load] : 0}]
            lappend row [liberty::number [expr {$value * $scale - $offset_value}]]
        }
        lappend rows "\"[join $row {, }]\""
    }
    lappend lines "$pad    values([join $rows ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return $lines
}

proc liberty::header {name corner} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set text [string map [list @VDD@ [liberty::number $vdd] @TEMP@ [liberty::number $temp] \
        @CORNER@ [dict get $corner name] @PROCESS@ [dict get $corner process]] {    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "@CORNER@";
    operating_conditions ("@CORNER@") {
        voltage : @VDD@;
        process : 1.0000000000;
        temperature : @TEMP@;
        tree_type : "balanced_tree";
    }
    /* process corner @PROCESS@ */
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_7_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", @VDD@);
    voltage_map("VPWR", @VDD@);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : @TEMP@;
    nom_voltage : @VDD@;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;}]
    return [concat [list "library (\"$name\") \{"] [split $text \n]]
}

proc liberty::area {cell} {
    set path build/lef/$cell.lef
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [deck::read_file $path] -> width height]} {
        deck::fail "$path has no SIZE"
    }
    return [expr {$width * $height}]
}

# leakage condition of one input state
proc liberty::when {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc liberty::cell {cell corner} {
    variable capacitance_point
    variable quiet_load
    variable ::deck::loads
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set arcs [deck::arcs cells/$cell/$cell.arcs]
    set results {}
    foreach group [dict keys [dict get $arcs groups]] {
        set result [liberty::result $cell $name $group]
        dict set result sides [dict get $arcs groups $group sides]
        dict set results $group $result
    }
    set leakage [dict get [liberty::result $cell $name leakage] leakage]
    set inputs [dict get $arcs inputs]
    set columns [deck::columns $arcs]
    switch -- $columns {
        7 {set delay_template del_1_7_7; set power_template power_outputs_1}
        3 {set delay_template del_1_7_3; set power_template power_outputs_7_3}
        default {deck::fail "$cell: no table template for $columns loads"}
    }

    lappend lines "    cell (\"$cell\") \{"
    lappend lines "        area : [liberty::number [liberty::area $cell]];"

    # leakage of each input state, in nW
    set total 0.0
    dict for {state power} $leakage {
        set total [expr {$total + $power}]
    }
    lappend lines "        cell_leakage_power : [liberty::number [expr {$total / [dict size $leakage] * 1e9}]];"
    dict for {state power} $leakage {
        lappend lines "        leakage_power () \{"
        lappend lines "            value : [liberty::number [expr {$power * 1e9}]];"
        lappend lines "            when : \"[liberty::when [deck::levels $inputs $state]]\";"
        lappend lines "        \}"
    }
    lappend lines {*}[liberty::pg_pins]

    # inputs
    foreach pin $inputs {
        if {![dict exists $arcs capacitance $pin]} {
            deck::fail "$cell: input $pin has no capacitance entry"
        }
        lassign [dict get $arcs capacitance $pin] group rise fall
        set result [dict get $results $group]
        lassign $capacitance_point slew load
        set rise_cap [expr {-[liberty::value $result [list 0 $slew $load $rise charge_input]] / $vdd * 1e12}]
        set fall_cap [expr {[liberty::value $result [list 0 $slew $load $fall charge_input]] / $vdd * 1e12}]
        if {$rise_cap <= 0 || $fall_cap <= 0} {
            deck::fail "$cell: pin $pin draws no charge"
        }
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            capacitance : [liberty::number [expr {($rise_cap + $fall_cap) / 2}]];"
        lappend lines "            clock : \"[expr {$pin in [dict get $arcs clocks] ? "true" : "false"}]\";"
        lappend lines "            direction : \"input\";"
        lappend lines "            fall_capacitance : [liberty::number $fall_cap];"
        foreach power [dict get $arcs power] {
            if {[dict get $power pin] ne $pin} {
                continue
            }
            lappend lines "            internal_power () \{"
            foreach edge {fall rise} {
                lassign [dict get $power $edge] group event
                set result [dict get $results $group]
                set values {}
                for {set slew 0} {$slew < 7} {incr slew} {
                    lappend values [expr {[liberty::energy $result 0 $slew $quiet_load $event $vdd] * 1e12}]
                }
                lappend lines "                ${edge}_power (\"power_inputs_1\") \{"
                lappend lines "                    index_1([liberty::index $::deck::slews]);"
                lappend lines "                    values([liberty::index $values]);"
                lappend lines "                \}"
            }
            lappend lines "                when : \"[dict get $power when]\";"
            lappend lines "            \}"
        }
        lappend lines "            max_transition : 1.5000000000;"
        lappend lines "            related_ground_pin : \"VGND\";"
        lappend lines "            related_power_pin : \"VPWR\";"
        lappend lines "            rise_capacitance : [liberty::number $rise_cap];"
        lappend lines "        \}"
    }

    # outputs
    set half [lmap load $loads {expr {0.5 * $load * $vdd * $vdd}}]
    foreach output [dict get $arcs outputs] {
        lappend lines "        pin (\"$output\") \{"
        lappend lines "            direction : \"output\";"
        if {[dict exists $arcs function $output]} {
            lappend lines "            function : \"[dict get $arcs function $output]\";"
        }
        set timing_lines {}
        set power_lines {}
        foreach arc [dict get $arcs timing] {
            if {[dict get $arc pin] ne $output} {
                continue
            }
            set related [dict get $arc related]
            set tables {}
            if {[dict exists $arc pulse]} {
                lassign [dict get $arc pulse] group first second
                set result [dict get $results $group]
                set both [list $result $first $result $second]
                dict set tables rise [liberty::worst $both rise $output $vdd $columns]
                dict set tables fall [liberty::worst $both fall $output $vdd $columns]
                set split 0.5
            } else {
                foreach edge {rise fall} {
                    if {[dict exists $arc $edge]} {
                        lassign [dict get $arc $edge] group event
                        dict set tables $edge [liberty::worst [list [dict get $results $group] $event] $edge $output $vdd $columns]
                    }
                }
                set split 1.0
            }
            lappend power_lines "            internal_power () \{"
            dict for {edge table} $tables {
                # a pulse's energy holds both of its edges, so each table takes half
                lappend power_lines {*}[liberty::table 16 ${edge}_power $power_template $table 2 [expr {$split * 1e12}] $half $columns]
            }
            lappend power_lines "                related_pin : \"$related\";"
            lappend power_lines "            \}"
            lappend timing_lines "            timing () \{"
            if {[dict exists $tables fall]} {
                lappend timing_lines {*}[liberty::table 16 cell_fall $delay_template [dict get $tables fall] 0 1e9 {} $columns]
                lappend timing_lines {*}[liberty::table 16 fall_transition $delay_template [dict get $tables fall] 1 1e9 {} $columns]
            }
            if {[dict exists $tables rise]} {
                lappend timing_lines {*}[liberty::table 16 cell_rise $delay_template [dict get $tables rise] 0 1e9 {} $columns]
                lappend timing_lines {*}[liberty::table 16 rise_transition $delay_template [dict get $tables rise] 1 1e9 {} $columns]
            }
            lappend timing_lines "                related_pin : \"$related\";"
            lappend timing_lines "                timing_sense : \"[dict get $arc sense]\";"
            lappend timing_lines "                timing_type : \"combinational\";"
            lappend timing_lines "            \}"
        }
        lappend lines {*}$power_lines
        lappend lines "            max_capacitance : [liberty::number [lindex $loads $columns-1]];"
        lappend lines "            related_ground_pin : \"VGND\";"
        lappend lines "            related_power_pin : \"VPWR\";"
        lappend lines {*}$timing_lines
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

proc liberty::pg_pins {} {
    return [split {        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }} \n]
}

proc liberty::main {arguments} {
    if {[llength $arguments] < 3} {
        deck::fail "usage: tclsh char/liberty.tcl CORNER OUT CELL..."
    }
    set cells [lassign $arguments corner_name out]
    set corners [deck::limits $::deck::limits_file]
    if {![dict exists $corners $corner_name]} {
        deck::fail "no corner $corner_name"
    }
    set corner [dict get $corners $corner_name]
    set lines [liberty::header guard_window__$corner_name $corner]
    foreach cell $cells {
        lappend lines {*}[liberty::cell $cell $corner]
    }
    lappend lines "\}"
    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $out.tmp $out
}

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr "char/liberty.tcl: $message"
        exit 1
    }
}
