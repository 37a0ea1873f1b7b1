# Flow report reading

namespace eval flow {}

# Read a report that must exist and hold text
proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "report $path is empty"
    }
    return $text
}

# Return the worst slack in ns of one timing report
# The report holds report_units, check_setup -verbose, report_checks of one
# path type and report_worst_slack of the same type, as flow_session.tcl
# writes them.
proc flow::worst_slack {text type} {
    set scales {fs 1e-6 ps 1e-3 ns 1.0 us 1e3}
    set scale ""
    set path_type ""
    set slacks {}
    set summary ""
    foreach line [split $text \n] {
        if {[regexp {^\s*time\s+1(fs|ps|ns|us)\s*$} $line -> unit]} {
            set scale [dict get $scales $unit]
        } elseif {[regexp {^Warning: (.*)$} $line -> warning]} {
            error "timing setup: $warning"
        } elseif {[regexp {^Path Type: (\S+)\s*$} $line -> path_type]} {
            if {$path_type ne $type} {
                error "a $path_type path in a $type report"
            }
        } elseif {[regexp {slack} $line]} {
            if {[regexp {^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
                if {$path_type eq ""} {
                    error "slack without a path type: $line"
                }
                if {($slack < 0 && $verdict eq "MET") || ($slack > 0 && $verdict eq "VIOLATED")} {
                    error "slack $slack reads as $verdict"
                }
                lappend slacks $slack
                set path_type ""
            } elseif {[regexp {^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$} $line -> worst_type summary]} {
                if {$worst_type ne $type} {
                    error "worst $worst_type slack in a $type report"
                }
            } else {
                error "unread slack line: $line"
            }
        }
    }
    if {$scale eq ""} {
        error "no time unit"
    }
    if {[llength $slacks] == 0} {
        error "no $type paths"
    }
    if {$summary eq ""} {
        error "no worst $type slack"
    }
    set worst [tcl::mathfunc::min {*}$slacks]
    if {abs($worst - $summary) > 1e-4 * max(1.0, abs($summary))} {
        error "worst path slack $worst differs from the worst $type slack $summary"
    }
    return [expr {$worst * $scale}]
}

# Return the sum of the violations in the check report
# It counts the router's DRC markers on the final database, the nets that
# break an antenna rule and the signal nets left unrouted. KLayout's density
# rules are not counted, because they apply to the whole chip after its fill.
proc flow::violations {text} {
    set counts [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(drc violations|antenna nets|unrouted nets): (\d+)\s*$} $line -> name count]} {
            error "unread line: $line"
        }
        if {[dict exists $counts $name]} {
            error "$name given twice"
        }
        dict set counts $name $count
    }
    set total 0
    foreach name {"drc violations" "antenna nets" "unrouted nets"} {
        if {![dict exists $counts $name]} {
            error "no count of $name"
        }
        incr total [dict get $counts $name]
    }
    return $total
}
