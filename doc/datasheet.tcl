# ==============================================================================
# datasheet.tcl   Datasheet assembly from the runs' figures
# ==============================================================================

namespace eval sheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root measure samples.tcl]
    variable number_form {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable closure_limit 0.5
    variable key_kinds {min number max number stretch boolean}

    variable values_header {row where value unit netlist}
    variable sweep_header  {amp_v freq_hz efficiency_pct vout_v reverse_pct pulses}
    variable burst_header  {amp_v freq_hz lowest_v lowest_previous_v highest_v above_1v6}
    variable check_header  {amp_v freq_hz model_pct transistor_pct error_pts}
    variable load_header   {corner rload efficiency_pct vout_v}
    variable source_header {corner amp rload rsrc efficiency_pct}
    variable lowest_header {corner lowest_v step_v below_v below_pulses below_reverse_pct}
    variable hold_header   {corner iq_low_ua iq_high_ua hold_s}
    variable burst_check_header {amp_v freq_hz model_lowest_v transistor_lowest_v error_mv}

    variable loss_terms {
        conduction_converter {Converter conduction}
        conduction_switch    {Pass switch conduction}
        reverse              {Reverse conduction}
        comparator_driver    {Comparator and driver}
        bias                 Bias
    }
    variable model_cases {
        {}      {2.75 V peak, 20 kOhm load}
        _light  {2.0 V peak, 50 kOhm load}
        _source {2.75 V peak behind 5 kOhm, 20 kOhm load}
        _200k   {2.75 V peak, 200 kOhm load, eight periods}
        _1meg   {2.75 V peak, 1 MOhm load, 32 periods}
    }
    variable model_figures {efficiency_model%s_pct efficiency_transistor%s_pct error%s_pts}
    variable units {
        _pct % _pts points _mv mV _v V _us us _ns ns _ua uA _na nA _uw uW _ohm Ohm _hz Hz
        _a_per_v2 A/V2
    }
}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

proc sheet::fail {message} {
    return -code error -errorcode {SHEET INPUT} $message
}

proc sheet::read_file {path} {
    if {[catch {open $path r} stream]} {
        fail "cannot read $path"
    }
    set text [read $stream]
    close $stream
    return $text
}

proc sheet::number {text where} {
    if {[catch {samples::number $text $where} value]} {
        fail $value
    }
    return $value
}

# Figures of a run log, from lines "name = number"
proc sheet::read_log {path} {
    variable number_form
    set figures [dict create]
    foreach line [split [read_file $path] \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name text]
            || ![regexp $number_form $text]} {
            continue
        }
        set value [number $text $path]
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            fail "$path prints $name twice with different values"
        }
        dict set figures $name $value
    }
    return $figures
}

proc sheet::require {figures names path} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path does not print $name"
        }
    }
}

# ------------------------------------------------------------------------------
# CSV
# ------------------------------------------------------------------------------

proc sheet::csv_fields {line where} {
    set fields {}
    set field {}
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line $index+1] eq "\""} {
                append field \"
                incr index
            } else {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field {}
        } else {
            append field $char
        }
    }
    if {$quoted} {
        fail "$where: unterminated quote"
    }
    lappend fields $field
    return $fields
}

# Records of a CSV file as dicts, after its header is checked
proc sheet::read_csv {path header} {
    set records {}
    set line_number 0
    foreach line [split [read_file $path] \n] {
        incr line_number
        set line [string trimright $line \r]
        if {$line_number == 1} {
            if {[csv_fields $line $path:1] ne $header} {
                fail "$path: header is not [join $header ,]"
            }
            continue
        }
        if {[string trim $line] eq {}} {
            continue
        }
        set fields [csv_fields $line $path:$line_number]
        if {[llength $fields] != [llength $header]} {
            fail "$path:$line_number: [llength $fields] fields, not [llength $header]"
        }
        set record [dict create]
        foreach name $header field $fields {
            dict set record $name $field
        }
        dict set record line $path:$line_number
        lappend records $record
    }
    if {![llength $records]} {
        fail "$path has no rows"
    }
    return $records
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# Kind and value of the right side of a "key = value" line: a string,
# number, boolean, or a one-line array or inline table kept as text. Returns
# {} when the text is none of them.
proc sheet::toml_value {text} {
    set tail {\s*(?:#.*)?$}
    if {[regexp "^\"((?:\[^\"\\\\\]|\\\\.)*)\"$tail" $text -> body]} {
        return [list string [subst -nocommands -novariables $body]]
    }
    if {[regexp "^'(\[^'\]*)'$tail" $text -> body]} {
        return [list string $body]
    }
    if {[regexp "^(true|false)$tail" $text -> word]} {
        return [list boolean [expr {$word eq "true"}]]
    }
    if {[regexp "^(\[-+\]?\[0-9\]\[0-9_\]*(?:\\.\[0-9_\]+)?(?:\[eE\]\[-+\]?\[0-9_\]+)?)$tail" $text -> word]} {
        return [list number [string map {_ {}} $word]]
    }
    if {[string index $text 0] in {[ \{}} {
        set depth 0
        set quote {}
        set length [string length $text]
        for {set index 0} {$index < $length} {incr index} {
            set char [string index $text $index]
            if {$quote ne {}} {
                if {$char eq "\\" && $quote eq "\""} {
                    incr index
                } elseif {$char eq $quote} {
                    set quote {}
                }
            } elseif {$char in {\" '}} {
                set quote $char
            } elseif {$char in {[ \{}} {
                incr depth
            } elseif {$char in {] \}}} {
                incr depth -1
                if {$depth == 0} {
                    if {[regexp "^$tail" [string range $text $index+1 end]]} {
                        return [list text [string range $text 0 $index]]
                    }
                    return {}
                }
            }
        }
    }
    return {}
}

# The [[spec]] tables of a TOML text as dicts, and its top-level includes
proc sheet::read_toml {text source} {
    variable key_kinds
    set specs {}
    set includes {}
    set table top
    set spec {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }

        # table headers
        if {[string index $line 0] eq "\["} {
            if {$table eq "spec"} {
                lappend specs $spec
            }
            if {[regexp {^\[\[\s*spec\s*\]\]\s*(?:#.*)?$} $line]} {
                set table spec
                set spec [dict create line $source:$line_number]
            } else {
                set table other
            }
            continue
        }

        # keys
        if {$table eq "other"} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]
            || ![llength [set parsed [toml_value $text]]]} {
            if {$table eq "spec"} {
                fail "$source:$line_number: cannot read '$line'"
            }
            continue
        }
        lassign $parsed kind value
        if {$table eq "top"} {
            if {$key eq "include" && $kind eq "text"} {
                foreach {-> path} [regexp -all -inline {"([^"]*)"} $value] {
                    lappend includes $path
                }
            } elseif {$key eq "include"} {
                lappend includes $value
            }
            continue
        }
        if {[dict exists $spec $key]} {
            fail "$source:$line_number: $key given twice"
        }
        if {[dict exists $key_kinds $key] && $kind ne [dict get $key_kinds $key]} {
            fail "$source:$line_number: $key must be a [dict get $key_kinds $key]"
        }
        dict set spec $key $value
    }
    if {$table eq "spec"} {
        lappend specs $spec
    }

    foreach spec $specs {
        if {![dict exists $spec name]} {
            fail "[dict get $spec line]: a \[\[spec\]\] without a name"
        }
    }
    return [dict create specs $specs includes $includes]
}

# Rows of a configuration and the files it includes, by name, included first
proc sheet::limits {path} {
    set rows [spec_tables $path]
    if {![dict size $rows]} {
        fail "$path has no \[\[spec\]\] rows"
    }
    return $rows
}

proc sheet::spec_tables {path} {
    variable root
    set rows [dict create]
    set parsed [read_toml [read_file $path] $path]
    foreach include [dict get $parsed includes] {
        dict for {name spec} [spec_tables [file join $root $include]] {
            dict set rows $name $spec
        }
    }
    foreach spec [dict get $parsed specs] {
        set name [dict get $spec name]
        if {[dict exists $rows $name]} {
            fail "$path: row $name is given twice"
        }
        dict set rows $name $spec
    }
    return $rows
}

proc sheet::bound {spec name} {
    if {[dict exists $spec $name]} {
        return [dict get $spec $name]
    }
    return {}
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

# Distance to the nearest bound, negative when the value misses it
proc sheet::margin {min max value} {
    set margins {}
    if {$min ne {}} {
        lappend margins [expr {$value - $min}]
    }
    if {$max ne {}} {
        lappend margins [expr {$max - $value}]
    }
    if {![llength $margins]} {
        fail "a row with neither min nor max has no margin"
    }
    tcl::mathfunc::min {*}$margins
}

proc sheet::worst {min max values} {
    set worst {}
    foreach value $values {
        set margin [margin $min $max $value]
        if {$worst eq {} || $margin < $least} {
            set worst $value
            set least $margin
        }
    }
    return $worst
}

proc sheet::limit_text {min max} {
    if {$min ne {} && $max ne {}} {
        if {$min == $max} {
            return "exactly [figure $min]"
        }
        return "[figure $min] to [figure $max]"
    }
    if {$min ne {}} {
        return "at least [figure $min]"
    }
    if {$max ne {}} {
        return "at most [figure $max]"
    }
    fail "a row with neither min nor max has no limit"
}

proc sheet::status {margin stretch} {
    if {$margin eq {}} {
        return "not measured"
    }
    if {$margin >= 0} {
        return met
    }
    expr {$stretch ? "stretch" : "missed"}
}

proc sheet::figure {value} {
    format %.4g $value
}

# Fixed decimals, without the sign of a value that rounds to zero
proc sheet::fixed {value digits} {
    set text [format %.${digits}f $value]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# A simple reStructuredText table. Columns of numbers are aligned right. The
# first cell of a row must not be empty, because the format reads such a row
# as the continuation of the one above.
proc sheet::table {header rows} {
    if {![llength $rows]} {
        fail "a table with no rows"
    }
    set numeric {^-?[0-9.]+(e[-+]?[0-9]+)?( to -?[0-9.]+(e[-+]?[0-9]+)?)?$}
    set widths [lmap title $header {string length $title}]
    set right [lrepeat [llength $header] 1]
    foreach row $rows {
        if {[lindex $row 0] eq {}} {
            fail "a table row with an empty first cell"
        }
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            if {$cell ne {} && ![regexp $numeric $cell]} {
                lset right $column 0
            }
            incr column
        }
    }
    lset right 0 0

    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [table_line $header $widths [lrepeat [llength $header] 0]] $rule]
    foreach row $rows {
        lappend lines [table_line $row $widths $right]
    }
    lappend lines $rule
    join $lines \n
}

proc sheet::table_line {cells widths right} {
    set parts {}
    foreach cell $cells width $widths flush $right {
        lappend parts [format [expr {$flush ? "%*s" : "%-*s"}] $width $cell]
    }
    string trimright [join $parts "  "]
}

# ------------------------------------------------------------------------------
# Placeholders
# ------------------------------------------------------------------------------

# Every row of every configuration at every corner and point. Lines of one
# row at one place (the two ends of a 3 sigma spread) share a table row.
proc sheet::results {configurations} {
    variable root
    variable values_header
    if {![llength $configurations]} {
        fail "@RESULTS@ needs at least one -values NAME=PATH"
    }
    set rows {}
    foreach {name path} $configurations {
        set config [file join $root signoff $name.toml]
        set specs [limits $config]
        set found [dict create]
        foreach record [read_csv $path $values_header] {
            set row [dict get $record row]
            if {![dict exists $specs $row]} {
                fail "[dict get $record line]: row $row is in no \[\[spec\]\] of $config"
            }
            set place [list [dict get $record where] [dict get $record netlist]]
            set places [expr {[dict exists $found $row] ? [dict get $found $row] : {}}]
            dict lappend places $place $record
            dict set found $row $places
        }

        dict for {row spec} $specs {
            set min [bound $spec min]
            set max [bound $spec max]
            set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : {}}]
            set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
            set limit [limit_text $min $max]
            if {![dict exists $found $row]} {
                lappend rows [list $row {} {} $unit $limit {} [status {} $stretch] {}]
                continue
            }
            foreach {place records} [dict get $found $row] {
                lassign $place where netlist
                set values {}
                set missing 0
                foreach record $records {
                    if {[dict get $record unit] ne $unit} {
                        fail "[dict get $record line]: unit '[dict get $record unit]', not '$unit' as in $config"
                    }
                    set text [dict get $record value]
                    if {$text eq {}} {
                        set missing 1
                    } else {
                        lappend values [number $text [dict get $record line]]
                    }
                }
                set shown {}
                set margin {}
                if {[llength $values]} {
                    set sorted [lsort -real $values]
                    set shown [figure [lindex $sorted 0]]
                    if {[lindex $sorted end] != [lindex $sorted 0]} {
                        append shown " to [figure [lindex $sorted end]]"
                    }
                    if {!$missing} {
                        set margin [margin $min $max [worst $min $max $values]]
                    }
                }
                set judged [status $margin $stretch]
                if {$margin ne {}} {
                    set margin [figure $margin]
                }
                lappend rows [list $row $where $shown $unit $limit $margin $judged $netlist]
            }
        }
    }
    table {Row Where Value Unit Limit Margin Status Netlist} $rows
}

# The closure is the input less the output and every loss term, in % of the
# input, so it is positive when the terms fall short of the input.
proc sheet::closure_sentence {closure} {
    variable closure_limit
    set size [format %.2f [expr {abs($closure)}]]
    if {abs($closure) <= $closure_limit} {
        return "The output and the loss terms add up to the input within $size % of it."
    }
    set side [expr {$closure > 0 ? "fall short of" : "exceed"}]
    return "The output and the loss terms $side the input by $size % of it,\
            more than the $closure_limit % within which the budget closes."
}

proc sheet::loss {path} {
    variable loss_terms
    set figures [read_log $path]
    set names {input_uw output_uw efficiency_pct closure_pct}
    foreach {name label} $loss_terms {
        lappend names ${name}_uw ${name}_pct
    }
    require $figures $names $path

    set efficiency [dict get $figures efficiency_pct]
    set rows [list \
        [list Input  [fixed [dict get $figures input_uw] 3] 100.00] \
        [list Output [fixed [dict get $figures output_uw] 3] [fixed $efficiency 2]]]
    foreach {name label} $loss_terms {
        lappend rows [list $label [fixed [dict get $figures ${name}_uw] 3] \
                          [fixed [dict get $figures ${name}_pct] 2]]
    }
    join [list [table {Term {Power (uW)} {Share of input (%)}} $rows] {} \
              "The efficiency is [format %.2f $efficiency] %.\
               [closure_sentence [dict get $figures closure_pct]]"] \n
}

proc sheet::sweep {path} {
    variable sweep_header
    set points [dict create]
    set amplitudes {}
    set frequencies {}
    foreach record [read_csv $path $sweep_header] {
        set where [dict get $record line]
        set amplitude [number [dict get $record amp_v] $where]
        set frequency [number [dict get $record freq_hz] $where]
        if {[dict exists $points $amplitude $frequency]} {
            fail "$where: $amplitude V at $frequency Hz is given twice"
        }
        foreach name {efficiency_pct vout_v} {
            dict set points $amplitude $frequency $name [number [dict get $record $name] $where]
        }
        lappend amplitudes $amplitude
        lappend frequencies $frequency
    }
    set amplitudes [lsort -real -unique $amplitudes]
    set frequencies [lsort -real -unique $frequencies]

    set header [list {Amplitude (V)}]
    foreach frequency $frequencies {
        lappend header "[figure $frequency] Hz"
    }
    set tables {}
    foreach name {efficiency_pct vout_v} form {%.2f %.3f} {
        set rows {}
        foreach amplitude $amplitudes {
            set row [list [format %.2f $amplitude]]
            foreach frequency $frequencies {
                if {![dict exists $points $amplitude $frequency]} {
                    fail "$path has no point at [figure $amplitude] V and [figure $frequency] Hz"
                }
                lappend row [format $form [dict get $points $amplitude $frequency $name]]
            }
            lappend rows $row
        }
        lappend tables [table $header $rows]
    }
    join [list [lindex $tables 0] {} \
              "The settled buffer voltage in V at the same points is given below." {} \
              [lindex $tables 1]] \n
}

proc sheet::model {path} {
    variable model_cases
    variable model_figures
    variable units
    set figures [read_log $path]
    require $figures [lmap name $model_figures {format $name {}}] $path

    set rows {}
    set used {}
    foreach {suffix label} $model_cases {
        set names [lmap name $model_figures {format $name $suffix}]
        set present [lmap name $names {dict exists $figures $name}]
        if {0 ni $present} {
            lappend rows [list $label {*}[lmap name $names {fixed [dict get $figures $name] 2}]]
            lappend used {*}$names
        } elseif {1 in $present} {
            fail "$path prints only part of [join $names {, }]"
        }
    }

    set parameters {}
    dict for {name value} $figures {
        if {$name in $used} {
            continue
        }
        set unit {}
        foreach {ending symbol} $units {
            if {[string match *$ending $name]} {
                set name [string range $name 0 end-[string length $ending]]
                set unit $symbol
                break
            }
        }
        lappend parameters [list $name [figure $value] $unit]
    }
    if {![llength $parameters]} {
        fail "$path prints no fitted parameter"
    }
    join [list [table {Case {Model (%)} {Transistors (%)} {Error (points)}} $rows] {} \
              "The fitted parameters and the other figures of the model run are given below." {} \
              [table {Figure Value Unit} $parameters]] \n
}

# Drawn areas from a sign-off report, the blocks first and the top last
proc sheet::area {path top} {
    package require json
    if {[catch {json::json2dict [read_file $path]} report]} {
        fail "$path is no JSON report: $report"
    }
    if {![dict exists $report figures]} {
        fail "$path has no figures"
    }
    set rows {}
    set last {}
    dict for {name value} [dict get $report figures] {
        if {![regexp {^(\w+)\.area_um2$} $name -> cell]} {
            continue
        }
        set row [list $cell [format %.0f [number $value $path]]]
        if {$cell eq $top} {
            set last $row
        } else {
            lappend rows $row
        }
    }
    if {$last eq {}} {
        fail "$path has no area of $top"
    }
    table {Cell {Area (um2)}} [list {*}[lsort -index 0 $rows] $last]
}

# Turn-off and turn-on trips over the mismatch runs of a folder
proc sheet::offset {folder} {
    set logs [lsort -dictionary [glob -nocomplain -directory $folder -- */post.log]]
    if {[llength $logs] < 2} {
        fail "[llength $logs] run logs in $folder, at least 2 are needed"
    }
    set rows {}
    foreach {name label} {offset_mv {Turn-off trip} turnon_mv {Turn-on trip}} {
        if {[catch {samples::summary $name $logs} summary]} {
            fail $summary
        }
        set row [list $label [dict get $summary count]]
        foreach key {mean sigma low high} {
            lappend row [fixed [dict get $summary $key] 2]
        }
        lappend rows $row
    }
    table {Trip Samples {Mean (mV)} {Sigma (mV)} {Mean - 3 sigma (mV)} {Mean + 3 sigma (mV)}} $rows
}

proc sheet::burst {path} {
    variable burst_header
    set rows {}
    foreach record [read_csv $path $burst_header] {
        set where [dict get $record line]
        set row [list [fixed [number [dict get $record amp_v] $where] 2] \
                     [figure [number [dict get $record freq_hz] $where]]]
        foreach name {lowest_v lowest_previous_v highest_v} {
            lappend row [fixed [number [dict get $record $name] $where] 3]
        }
        set above [dict get $record above_1v6]
        if {$above ni {yes no}} {
            fail "$where: above_1v6 is '$above', not yes or no"
        }
        lappend rows [list {*}$row $above]
    }
    table {{Amplitude (V)} {Frequency (Hz)} {Lowest (V)} {Lowest a burst earlier (V)} \
               {Highest (V)} {Above 1.6 V}} $rows
}

# The one record of a table whose fields are all numbers, as a dict
proc sheet::single_record {path header what} {
    set records [read_csv $path $header]
    if {[llength $records] != 1} {
        fail "$path holds [llength $records] $what, not one"
    }
    set record [lindex $records 0]
    set where [dict get $record line]
    set numbers [dict create]
    foreach name $header {
        dict set numbers $name [number [dict get $record $name] $where]
    }
    return $numbers
}

proc sheet::check {path} {
    variable check_header
    set numbers [single_record $path $check_header checks]
    dict with numbers {}
    return "A transistor run at [fixed $amp_v 2] V peak and [figure $freq_hz] Hz gives\
            [fixed $transistor_pct 2] %, against [fixed $model_pct 2] % from the model\
            ([fixed $error_pts 2] points)."
}

# A table with a row each key, a value in ohm given in kOhm, from the records
# of a CSV: key_name names the key's field, and cells_of, a lambda of the
# record and its place, gives a dict of column to cell. Columns keep the
# order in which they first come, unless arrange, a lambda of the columns,
# orders them. Every column must hold every key.
proc sheet::grid_table {path header first key_name cells_of {arrange {{columns} {set columns}}}} {
    set columns {}
    set keys {}
    set cells [dict create]
    foreach record [read_csv $path $header] {
        set where [dict get $record line]
        set key [number [dict get $record $key_name] $where]
        lappend keys $key
        dict for {column cell} [apply $cells_of $record $where] {
            if {$column ni $columns} {
                lappend columns $column
            }
            dict set cells $column $key $cell
        }
    }
    set columns [apply $arrange $columns]
    set rows {}
    foreach key [lsort -real -unique $keys] {
        set row [list [figure [expr {$key / 1000.0}]]]
        foreach column $columns {
            if {![dict exists $cells $column $key]} {
                fail "$path has no run for $column at [figure $key] Ohm"
            }
            lappend row [dict get $cells $column $key]
        }
        lappend rows $row
    }
    table [list $first {*}$columns] $rows
}

# Efficiency and output power against load, a column of each a corner, the
# efficiencies first
proc sheet::load_table {path} {
    variable load_header
    grid_table $path $load_header {Load (kOhm)} rload {{record where} {
        set corner [dict get $record corner]
        set rload [number [dict get $record rload] $where]
        set vout [number [dict get $record vout_v] $where]
        dict create "$corner (%)" [fixed [number [dict get $record efficiency_pct] $where] 2] \
                    "$corner (uW)" [figure [expr {$vout ** 2 / $rload * 1e6}]]
    } ::sheet} {{columns} {
        concat [lsearch -all -inline $columns {* (%)}] [lsearch -all -inline $columns {* (uW)}]
    }}
}

# Efficiency against source resistance, a column each locked point
proc sheet::source_table {path} {
    variable source_header
    grid_table $path $source_header {Source (kOhm)} rsrc {{record where} {
        set point "[fixed [number [dict get $record amp] $where] 2] V,\
                   [figure [expr {[number [dict get $record rload] $where] / 1000.0}]] kOhm (%)"
        dict create $point [fixed [number [dict get $record efficiency_pct] $where] 2]
    } ::sheet}
}

# The lowest working amplitude of each corner, and what the next step down
# gives: its turn-ons and reverse charge, or no figure
proc sheet::lowest_table {path} {
    variable lowest_header
    set rows {}
    foreach record [read_csv $path $lowest_header] {
        set where [dict get $record line]
        set below [dict get $record below_v]
        if {$below eq {}} {
            set next {{} {search ended} {}}
        } elseif {[dict get $record below_pulses] eq {}} {
            set next [list [fixed [number $below $where] 2] {no figure} {no figure}]
        } else {
            set next [list [fixed [number $below $where] 2] \
                          [figure [number [dict get $record below_pulses] $where]] \
                          [figure [number [dict get $record below_reverse_pct] $where]]]
        }
        lappend rows [list [dict get $record corner] \
                          [fixed [number [dict get $record lowest_v] $where] 2] \
                          [fixed [number [dict get $record step_v] $where] 2] {*}$next]
    }
    table {Corner {Lowest (V)} {Step (V)} {Next step down (V)} {Turn-ons a period} {Reverse charge (%)}} $rows
}

# The buffer's hold time with the generator still
proc sheet::hold_table {path} {
    variable hold_header
    set rows {}
    foreach record [read_csv $path $hold_header] {
        set where [dict get $record line]
        lappend rows [list [dict get $record corner] \
                          [fixed [number [dict get $record iq_low_ua] $where] 3] \
                          [fixed [number [dict get $record iq_high_ua] $where] 3] \
                          [fixed [number [dict get $record hold_s] $where] 2]]
    }
    table {Corner {Current at 1.6 V (uA)} {Current at 2.2 V (uA)} {Hold, 2.2 to 1.6 V (s)}} $rows
}

# One burst on the transistors against the model, in a sentence. The burst
# check of model/sweep.tcl presets the buffer at time zero and starts the
# burst 50 ms later (its @FIRST@), after the buffer has charged under the
# sleep current of model/decks/burst.sp.
proc sheet::burst_check {path} {
    variable burst_check_header
    set numbers [single_record $path $burst_check_header {burst checks}]
    dict with numbers {}
    return "One burst on the transistors at [fixed $amp_v 2] V peak and [figure $freq_hz] Hz,\
            started 50 ms after the buffer is preset to 0.9 times the amplitude, once it\
            has charged under the 2 uA sleep current, takes the buffer down to\
            [fixed $transistor_lowest_v 3] V, against [fixed $model_lowest_v 3] V on the model\
            ([fixed $error_mv 1] mV)."
}

# A run record holds lines of "key: value", with command, commit and date.
proc sheet::record {path} {
    set fields [dict create]
    set line_number 0
    foreach line [split [read_file $path] \n] {
        incr line_number
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^(\w+):\s*(\S.*)$} $line -> key value]} {
            fail "$path line $line_number is not 'key: value'"
        }
        dict set fields $key [string trim $value]
    }
    foreach key {command commit date} {
        if {![dict exists $fields $key]} {
            fail "$path has no $key"
        }
    }
    return $fields
}

proc sheet::record_sentence {path what} {
    set fields [record $path]
    dict with fields {}
    return "$what made by `$command` on commit $commit, $date."
}

# The failures of a sweep, one a line after a header line
proc sheet::failures {path} {
    set lines [lmap line [split [string trim [read_file $path]] \n] {string trim $line}]
    if {[lindex $lines 0] ne "failure"} {
        fail "$path does not start with the header 'failure'"
    }
    set failures [lrange $lines 1 end]
    if {![llength $failures]} {
        return "Every point of the sweep gave its figures."
    }
    set items [lmap failure $failures {format "- %s" $failure}]
    join [list "The following points failed." {} {*}$items] \n
}

# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

# inputs: a dict of values (a list of configuration names and paths), loss,
# sweep and model
proc sheet::assemble {template inputs} {
    set lines {}
    set line_number 0
    foreach line [split $template \n] {
        incr line_number
        if {![regexp {@[A-Za-z0-9_:]+@} $line]} {
            lappend lines $line
            continue
        }
        if {![regexp {^\s*@([A-Za-z0-9_:]+)@\s*$} $line -> name]} {
            fail "template line $line_number: a placeholder must stand on a line of its own"
        }
        switch -- $name {
            RESULTS {
                set values [expr {[dict exists $inputs values] ? [dict get $inputs values] : {}}]
                lappend lines [results $values]
            }
            LOSS  {lappend lines [loss [input $inputs loss]]}
            SWEEP {lappend lines [sweep [input $inputs sweep]]}
            MODEL {lappend lines [model [input $inputs model]]}
            RUN   {lappend lines [record_sentence [input $inputs run] "The figures of this datasheet were"]}
            SWEEP_RUN {lappend lines [record_sentence [input $inputs sweeprun] "The sweep was"]}
            BURST {lappend lines [burst [input $inputs burst]]}
            OFFSET {lappend lines [offset [input $inputs offset]]}
            AREA {lappend lines [area [input $inputs report] odiode]}
            CHECK {lappend lines [check [input $inputs check]]}
            FAILURES {lappend lines [failures [input $inputs failures]]}
            LOAD   {lappend lines [load_table [input $inputs load]]}
            SOURCE {lappend lines [source_table [input $inputs source]]}
            LOWEST {lappend lines [lowest_table [input $inputs lowest]]}
            HOLD   {lappend lines [hold_table [input $inputs hold]]}
            BURST_CHECK {lappend lines [burst_check [input $inputs burstcheck]]}
            default {
                fail "template line $line_number: unknown placeholder @$name@"
            }
        }
    }
    join $lines \n
}

proc sheet::input {inputs name} {
    if {![dict exists $inputs $name]} {
        fail "@[string toupper $name]@ needs -$name PATH"
    }
    dict get $inputs $name
}

proc sheet::main {arguments} {
    set positional {}
    set inputs [dict create values {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {[string index $argument 0] ne "-"} {
            lappend positional $argument
            continue
        }
        if {![llength $arguments]} {
            fail "$argument needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $argument {
            -values {
                if {![regexp {^([A-Za-z0-9_.-]+)=(.+)$} $value -> name path]} {
                    fail "-values takes NAME=PATH, got '$value'"
                }
                dict lappend inputs values $name $path
            }
            -loss - -sweep - -model - -burst - -check - -run - -sweeprun - -failures - -offset -
            -report - -load - -source - -lowest - -hold - -burstcheck {
                dict set inputs [string range $argument 1 end] $value
            }
            default {
                fail "unknown option $argument"
            }
        }
    }
    if {[llength $positional] != 2} {
        fail "usage: tclsh datasheet.tcl TEMPLATE OUTPUT \[-values NAME=PATH ...\]\
              \[-loss|-sweep|-model|-burst|-check|-run|-sweeprun|-failures|-offset|-report|-load|-source|-lowest|-hold|-burstcheck PATH ...\]"
    }
    lassign $positional template output

    # Written aside and renamed, so a failed run leaves no datasheet behind.
    set text [assemble [read_file $template] $inputs]
    set partial $output.partial
    set stream [open $partial w]
    puts -nonewline $stream $text
    close $stream
    file rename -force $partial $output
}

if {[info script] eq $::argv0} {
    if {[catch {sheet::main $argv} result]} {
        puts "Error: $result"
        exit 1
    }
}
