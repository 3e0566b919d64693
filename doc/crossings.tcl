# Writes doc/crossings.rst from the tables that `make crossings` leaves:
#   tclsh doc/crossings.tcl build/crossings BENCH ...

package require csv

lassign $argv top
set benches [lrange $argv 1 end]
if {$top eq "" || [llength $benches] == 0} {
    puts stderr "usage: tclsh doc/crossings.tcl FOLDER BENCH ..."
    exit 1
}

set corners {ss_hot ff_cold ff_hot_low sf fs tt_wcs tt_bcs}
set values [dict create]
set units [dict create]
foreach bench $benches {
    set path [file join $top $bench spec values.csv]
    if {![file isfile $path]} {
        puts stderr "crossings: $path is missing"
        exit 1
    }
    set channel [open $path r]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        puts stderr "crossings: $path has header '$header'"
        exit 1
    }
    while {[gets $channel line] >= 0} {
        if {$line eq ""} {
            continue
        }
        lassign [csv::split $line] row where value unit
        set corner [lindex [split $where " "] 0]
        if {$corner ni $corners} {
            puts stderr "crossings: $path names corner '$corner'"
            exit 1
        }
        dict lappend values $row $corner [format %.4g $value]
        dict set units $row $unit
    }
    close $channel
}

puts "Crossings"
puts "========="
puts ""
puts "Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, by `make crossings` (signoff/crossings/crossings.toml, with bit_slice and reset_loop extracted and the other cells schematic). The table is written from that run by doc/crossings.tcl. Every row is held to its limit in signoff/umbra.toml, and the offset row gives the sigma of 10 samples at cm 0.5 V and at 0.057 V."
puts ""
puts "Corners: ss_hot is ss at 1.08 V and 125 C with wcs passives, ff_cold is ff at 1.32 V and -40 C with bcs passives, ff_hot_low is ff at 1.08 V and 125 C with bcs passives, sf and fs are at 1.2 V and 27 C, and tt_wcs and tt_bcs are tt at 1.2 V and 27 C with wcs and bcs passives."
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - Row"
puts "     - Unit"
foreach corner $corners {
    puts "     - $corner"
}
foreach row [lsort [dict keys $values]] {
    puts "   * - $row"
    puts "     - [dict get $units $row]"
    set byCorner [dict create]
    foreach {corner value} [dict get $values $row] {
        dict lappend byCorner $corner $value
    }
    foreach corner $corners {
        if {[dict exists $byCorner $corner]} {
            puts "     - [join [dict get $byCorner $corner] { / }]"
        } else {
            puts "     - not run"
        }
    }
}
