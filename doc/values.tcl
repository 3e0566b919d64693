# Reader of the values.csv that signoff leaves in a run's spec folder

package require csv

namespace eval values {}

# Rows of one table as {row corner value unit netlist} lists. A wrong header,
# a corner not in corners or a value that is not a number fails.
proc values::read {path corners} {
    set channel [open $path r]
    try {
        gets $channel header
        if {$header ne "row,where,value,unit,netlist"} {
            error "$path has header '$header'"
        }
        set rows {}
        while {[gets $channel line] >= 0} {
            if {$line eq ""} {
                continue
            }
            lassign [csv::split $line] row where value unit netlist
            if {![string is double -strict $value]} {
                error "$path gives '$value' for $row at $where"
            }
            set corner [lindex [split $where " ,"] 0]
            if {$corner ni $corners} {
                error "$path names corner '$corner'"
            }
            lappend rows [list $row $corner $value $unit $netlist]
        }
        return $rows
    } finally {
        close $channel
    }
}
