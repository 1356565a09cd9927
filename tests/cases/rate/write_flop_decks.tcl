# Writes the rate decks of the three flop fixtures of the tree at ROOT into OUT, each after
# a line "== CELL PERIOD MODE". rate.test compares the decks of today's tree with OUT.
# usage: tclsh write_flop_decks.tcl ROOT OUT
lassign $argv root out
lappend auto_path [file join $root lib]
package require kavel::rate
set decks {}
foreach cell {kv_tspc_dff_1 kv_tspc_dffand2_1 kv_tspc_div2_1} {
    set fixture [::kavel::rate::load_fixture [file join $root bench rate_$cell.tcl]]
    foreach {period mode} {1e-9 fmax 2.98e-10 fmax 1e-6 fmin} {
        append decks "== $cell $period $mode\n" \
            [::kavel::rate::deck $fixture header.spice cell.spice $period $mode]
    }
}
set f [open $out w]
puts $f "# made by: tclsh tests/cases/rate/write_flop_decks.tcl ROOT tests/cases/rate/flop_decks.txt"
puts $f "# with ROOT a checkout of commit daabfa5, whose decks have no edge count; the toggle's"
puts $f "# second load, alterparam cl, raised by hand from 5e-15 to 8e-15 as its fixture was"
puts -nonewline $f $decks
close $f
