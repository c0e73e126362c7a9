# Datasheet figure tables from a sign-off run: tclsh scripts/datasheet_table.tcl RUN NAME

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 1
}

proc read_lines {path} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# The subset of TOML that the sign-off files use: tables, arrays of tables, and keys
# holding strings, numbers, booleans, one-line arrays and inline tables. Returns a list
# of {table key value} in file order; anything else is an error.
proc read_toml {path} {
    set entries {}
    set table ""
    set number 0
    set string {"(?:[^"\\]|\\.)*"}
    set scalar "(?:$string|-?\[0-9\]+(?:\\.\[0-9\]+)?(?:\[eE\]\[-+\]?\[0-9\]+)?|true|false)"
    set element "\\s*$scalar\\s*"
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_][A-Za-z0-9_.]*)\]\]\s*(#.*)?$} $line -> name]} {
            set table $name
            lappend entries [list $table "" ""]
            continue
        }
        if {[regexp {^\[([A-Za-z_][A-Za-z0-9_.]*)\]\s*(#.*)?$} $line -> name]} {
            set table $name
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key rest]} {
            fail "$path line $number is not understood: $line"
        }
        if {[regexp "^($scalar)\\s*(#.*)?\$" $rest -> value]} {
            if {[string index $value 0] eq "\""} {
                set value [subst -nocommands -novariables [string range $value 1 end-1]]
            }
        } elseif {[regexp "^(\\\[(?:${element}(?:,${element})*,?)?\\\])\\s*(#.*)?\$" $rest -> value]} {
            set value [string range $value 1 end-1]
            set items {}
            foreach {item} [regexp -all -inline $scalar $value] {
                if {[string index $item 0] eq "\""} {
                    set item [subst -nocommands -novariables [string range $item 1 end-1]]
                }
                lappend items $item
            }
            set value $items
        } elseif {[regexp {^(\{[^{}]*\})\s*(#.*)?$} $rest -> value]} {
        } else {
            fail "$path line $number has a value that is not understood: $rest"
        }
        lappend entries [list $table $key $value]
    }
    return $entries
}

# [[spec]] rows of a file, each a dict of its keys
proc spec_rows {path} {
    set rows {}
    set row {}
    set inside 0
    foreach entry [read_toml $path] {
        lassign $entry table key value
        if {$key eq ""} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$table eq "spec"}]
            set row {}
            continue
        }
        if {$inside && $table eq "spec"} {
            dict set row $key $value
        }
    }
    if {$inside} {
        lappend rows $row
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                fail "$path: a \[\[spec\]\] row has no $key"
            }
        }
    }
    return $rows
}

# figures: row -> list of {where value unit netlist}
proc read_values {path} {
    set lines [read_lines $path]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            fail "$path line $number is not understood: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $row eq "" || $where eq ""} {
            fail "$path line $number is not understood: $line"
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

# pending: key -> reason
proc read_pending {path} {
    set pending {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            fail "$path line $number is not understood: $line"
        }
        dict set pending $key [string trim $reason]
    }
    return $pending
}

# The shortest part of a pending reason that carries its figure: the first clause between
# semicolons that holds a number with a unit, without its parentheses, up to its first comma.
# A reason with no figure keeps its first clause.
proc best_figure {reason} {
    regsub {^tool:\s*} $reason {} reason
    set clauses {}
    foreach clause [split $reason ";"] {
        regsub -all {\s*\([^()]*\)} $clause {} clause
        lappend clauses [string trim $clause]
    }
    set units {mV|uV|V|uA|nA|mA|us|ns|dB|deg|MHz|kHz|nV/rtHz}
    foreach clause $clauses {
        if {[regexp "\[0-9\](\\s*($units)\\M|e-\[0-9\]+)" $clause]} {
            set comma [string first ", " $clause]
            if {$comma > 0} {
                set clause [string range $clause 0 [expr {$comma - 1}]]
            }
            return $clause
        }
    }
    return [lindex $clauses 0]
}

proc number {value} {
    set text [format %.4g $value]
    regsub {e([-+])0*([0-9])} $text {e\1\2} text
    regsub {e\+} $text {e} text
    return $text
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {[llength $parts] == 0} {
        fail "row [dict get $row name] has neither min nor max"
    }
    return [join $parts " and "]
}

# one table row: name, limit, min, typ, max, unit, netlist, state
proc table_row {row values pending} {
    set name [dict get $row name]
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set least ""
    set typical ""
    set greatest ""
    set netlists {}
    if {[dict exists $values $name]} {
        foreach figure [dict get $values $name] {
            lassign $figure where value figure_unit netlist
            if {$figure_unit ne $unit} {
                fail "row $name: values.csv gives the unit '$figure_unit', the limits '$unit'"
            }
            if {$least eq "" || $value < $least} {
                set least $value
            }
            if {$greatest eq "" || $value > $greatest} {
                set greatest $value
            }
            if {$where eq "tt"} {
                set typical $value
            }
            if {$netlist ni $netlists} {
                lappend netlists $netlist
            }
        }
    }
    set key "danpong:spec:$name"
    if {[dict exists $pending $key]} {
        set reason [dict get $pending $key]
        set state "not met"
        if {[string match "tool:*" $reason]} {
            set state "not met, tool"
        }
        append state ": [best_figure $reason]"
    } elseif {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        set state [expr {$least eq "" ? "not run" : "printed"}]
    } elseif {$least eq ""} {
        set state "not measured"
    } else {
        set state "met"
    }
    set cells [list "``$name``" [limit_text $row]]
    foreach value [list $least $typical $greatest] {
        lappend cells [expr {$value eq "" ? "" : [number $value]}]
    }
    lappend cells $unit [join $netlists ", "] $state
    return $cells
}

proc cell {text} {
    return [string map {* \\* | \\|} $text]
}

proc list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach text $row {
            set item [expr {$first ? "   * -" : "     -"}]
            if {$text ne ""} {
                append item " [cell $text]"
            }
            lappend lines $item
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

# arguments
if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/datasheet_table.tcl RUN NAME ?LATER ...?"
}
# Arguments: the run folder, the name of the runs for the tables' titles, then any later runs
# as FOLDER=ROW,ROW...: each row named takes its figures from that folder alone.
set run [lindex $argv 0]
set name [lindex $argv 1]
set later [lrange $argv 2 end]
if {[string trim $name] eq ""} {
    fail "the run needs a name for the tables"
}

set values [read_values [file join $run spec values.csv]]
foreach entry $later {
    set cut [string last = $entry]
    if {$cut < 1} {
        fail "later run '$entry' is not FOLDER=ROW,ROW..."
    }
    set folder [string range $entry 0 [expr {$cut - 1}]]
    set replaced [read_values [file join $folder spec values.csv]]
    foreach row [split [string range $entry [expr {$cut + 1}] end] ,] {
        if {![dict exists $replaced $row]} {
            fail "$folder: its values file has no row $row"
        }
        dict set values $row [dict get $replaced $row]
    }
}
set limits [spec_rows [file join $root signoff danpong.limits.toml]]
set project [spec_rows [file join $root signoff danpong.toml]]
set pending [read_pending [file join $root signoff pending]]

set header {row limit min "typ (tt)" max unit netlist state}
set specification_rows {}
set stretch_rows {}
foreach row $limits {
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        lappend stretch_rows [table_row $row $values $pending]
    } else {
        lappend specification_rows [table_row $row $values $pending]
    }
}
set project_rows {}
foreach row $project {
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        lappend stretch_rows [table_row $row $values $pending]
    } else {
        lappend project_rows [table_row $row $values $pending]
    }
}

# a figure in values.csv that no row names means the files are out of step
foreach figure_row [dict keys $values] {
    set known 0
    foreach row [concat $limits $project] {
        if {[dict get $row name] eq $figure_row} {
            set known 1
        }
    }
    if {!$known} {
        fail "values.csv holds row $figure_row, which neither limits file has"
    }
}

set lines [list ".. Generated by scripts/datasheet_table.tcl from the figures of the $name and from signoff/; do not edit." ""]
lappend lines {*}[list_table "Specification rows, $name" $header $specification_rows]
lappend lines {*}[list_table "Project rows, $name" $header $project_rows]
lappend lines {*}[list_table "Stretch rows, $name" [lreplace $header 1 1 target] $stretch_rows]

set path [file join $root doc datasheet_table.rst]
set handle [open $path.new w]
puts -nonewline $handle [join $lines \n]
close $handle
file rename -force $path.new $path
puts "doc/datasheet_table.rst"
