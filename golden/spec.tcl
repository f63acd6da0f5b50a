# ------------------------------------------------------------------
# spec.tcl -- specification rows of the sign-off TOML files
# ------------------------------------------------------------------

package require Tcl 8.6

namespace eval golden::spec {
    variable array_line {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(?:#.*)?$}
    variable table_line {^\[\s*([A-Za-z0-9_-]+)\s*\]\s*(?:#.*)?$}
    variable pair_line  {^([A-Za-z0-9_-]+)\s*=\s*(.*)$}
    variable number     {^[-+]?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?$}
}

proc golden::spec::refuse {message} {
    return -code error -errorcode {GOLDEN SPEC} $message
}

# Raised while one line is read. parse traps it and puts the file and
# line in front of the reason.
proc golden::spec::fault {reason} {
    return -code error -errorcode {GOLDEN SPEC LINE} $reason
}

# ------------------------------------------------------------------
# Values
# ------------------------------------------------------------------
# Each reader takes its value off the front of the text in restName.
proc golden::spec::quoted {restName} {
    upvar 1 $restName rest

    if {[regexp {^"((?:[^"\\]|\\["\\])*)"} $rest whole inner]} {
        set rest [string range $rest [string length $whole] end]
        return [string map {\\\" \" \\\\ \\} $inner]
    }
    if {[regexp {^"(?:[^"\\]|\\["\\])*\\(.)} $rest -> escape]} {
        fault "escape \\$escape in a string is not read"
    }
    fault "unterminated string"
}

proc golden::spec::scalar {restName} {
    variable number
    upvar 1 $restName rest

    switch -- [string index $rest 0] {
        \"      {return [quoted rest]}
        \[ - \{ {fault "nested array or inline table is not read"}
    }

    regexp {^[^\s,\]\}#]*} $rest token
    if {$token eq ""} {
        fault "missing value before $rest"
    }
    set rest [string range $rest [string length $token] end]
    if {$token in {true false} || [regexp $number $token]} {
        return $token
    }
    fault "value $token is not a string, number, boolean, array or inline table"
}

proc golden::spec::sequence {restName} {
    upvar 1 $restName rest

    set items {}
    set rest [string trimleft [string range $rest 1 end]]
    if {[string index $rest 0] eq "\]"} {
        set rest [string range $rest 1 end]
        return $items
    }

    while 1 {
        if {$rest eq "" || [string index $rest 0] eq "#"} {
            fault "unterminated array"
        }
        lappend items [scalar rest]
        set rest [string trimleft $rest]
        switch -- [string index $rest 0] {
            ,  {set rest [string trimleft [string range $rest 1 end]]}
            \] {
                set rest [string range $rest 1 end]
                return $items
            }
            "" - # {fault "unterminated array"}
            default {fault "expected , or \] in an array before $rest"}
        }
    }
}

proc golden::spec::inline {restName} {
    variable pair_line
    upvar 1 $restName rest

    set table {}
    set rest [string trimleft [string range $rest 1 end]]
    if {[string index $rest 0] eq "\}"} {
        set rest [string range $rest 1 end]
        return $table
    }

    while 1 {
        if {$rest eq "" || [string index $rest 0] eq "#"} {
            fault "unterminated inline table"
        }
        if {![regexp $pair_line $rest -> key rest]} {
            fault "expected key = value in an inline table before $rest"
        }
        if {[dict exists $table $key]} {
            fault "key $key given twice in one inline table"
        }
        if {[string index $rest 0] eq "\["} {
            dict set table $key [sequence rest]
        } else {
            dict set table $key [scalar rest]
        }

        set rest [string trimleft $rest]
        switch -- [string index $rest 0] {
            ,  {set rest [string trimleft [string range $rest 1 end]]}
            \} {
                set rest [string range $rest 1 end]
                return $table
            }
            "" - # {fault "unterminated inline table"}
            default {fault "expected , or \} in an inline table before $rest"}
        }
    }
}

# Reads the whole value of one key and refuses anything after it but a
# comment.
proc golden::spec::value {key text} {
    set rest $text
    switch -- [string index $rest 0] {
        "" - #  {fault "key $key has no value"}
        \[      {set value [sequence rest]}
        \{      {set value [inline rest]}
        default {set value [scalar rest]}
    }

    set rest [string trimleft $rest]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        fault "text after the value of key $key: $rest"
    }
    return $value
}

# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------
proc golden::spec::close_entry {docName context entry} {
    upvar 1 $docName doc
    lassign $context kind name
    switch -- $kind {
        table {dict set doc $name $entry}
        array {dict lappend doc $name $entry}
    }
}

# Returns the document, the kind of each top-level name (key, table or
# array) and its lines. An array name keeps the line of every header.
proc golden::spec::parse {path} {
    variable array_line
    variable table_line
    variable pair_line

    if {![file isfile $path]} {
        refuse "$path: no such file"
    }
    if {[catch {open $path} channel]} {
        refuse "$path: not readable"
    }
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel

    set doc     {}
    set kinds   {}
    set places  {}
    set context {}
    set entry   {}
    set seen    {}
    set count   0

    foreach line [split $text \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        try {
            # Headers
            if {[regexp $array_line $line -> name] || [regexp $table_line $line -> name]} {
                set kind [expr {[string match {\[\[*} $line] ? "array" : "table"}]
                if {[dict exists $kinds $name]
                        && ($kind eq "table" || [dict get $kinds $name] ne "array")} {
                    fault "name $name already used on line [lindex [dict get $places $name] 0]"
                }
                close_entry doc $context $entry
                if {![dict exists $doc $name]} {
                    dict set doc $name {}
                }
                dict set kinds $name $kind
                dict lappend places $name $count
                set context [list $kind $name]
                set entry   {}
                set seen    {}
                continue
            }
            if {[string index $line 0] eq "\["} {
                fault "table header $line is not one bare name in brackets"
            }

            # Keys
            if {![regexp $pair_line $line -> key text]} {
                fault "expected key = value or a table header"
            }
            if {[dict exists $seen $key]} {
                fault "key $key given twice, first on line [dict get $seen $key]"
            }
            set value [value $key $text]
            dict set seen $key $count
            if {$context eq ""} {
                dict set doc    $key $value
                dict set kinds  $key key
                dict set places $key $count
            } else {
                dict set entry $key $value
            }
        } trap {GOLDEN SPEC LINE} {reason} {
            refuse "$path:$count: $reason"
        }
    }
    close_entry doc $context $entry

    return [dict create doc $doc kinds $kinds places $places]
}

# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------
proc golden::spec::read {path} {
    dict get [parse $path] doc
}

proc golden::spec::rows {path args} {
    set rows  {}
    set named {}

    foreach path [linsert $args 0 $path] {
        set parsed [parse $path]
        set doc    [dict get $parsed doc]
        if {![dict exists $doc spec]} {
            continue
        }
        set kind  [dict get $parsed kinds spec]
        set lines [dict get $parsed places spec]
        if {$kind ne "array"} {
            refuse "$path:[lindex $lines 0]: spec is a $kind, not a list of \[\[spec\]\] rows"
        }

        foreach row [dict get $doc spec] line $lines {
            if {![dict exists $row name]} {
                refuse "$path:$line: spec row has no name"
            }
            set name [dict get $row name]
            if {[dict exists $named $name]} {
                refuse "$path:$line: spec row $name given twice, first at [dict get $named $name]"
            }
            dict set named $name $path:$line
            lappend rows $row
        }
    }
    return $rows
}
