namespace eval ::sizing {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname [file dirname $script]]]
    variable here [file join $root study sizing]
    variable out [file join $root build study sizing]
    variable doc [file join $root doc sizing.md]
    variable limits [file join $root signoff kavel.limits.toml]

    # CORNERS
    # name process vdd temp
    variable corners {
        slow    ss 1.08 125
        typ     tt 1.20  25
        fasthot ff 1.32 125
    }
}
lappend ::auto_path [file join $::sizing::root lib]
package require kavel::rate

# STUDIES
# Each cell's study is a file of its own beside the driver, study/sizing/CELL.tcl, because
# its phases, table columns, deck lines and comparisons belong together and a cell is then
# added without editing the driver. The file is a script of these commands:
#   start SIZES | start source                 where phase 1 starts
#   phase widths KEYS TAG {VALUES ...}         each value a list with one width per key
#   phase ratio GROUPS TAG {RATIOS ...}        wn_/wp_GROUP at the ratio of wn_clk/wp_clk
#   column HEADER KEY ...                      a table column, keys joined by /
#   point TEXT                                 the cell's lines in the energy and delay deck
#   comparison NAME {label parts start point}  a row that is not an alternative
# A study with no phase has one row, the cell at the start's sizes. A composite (a cell of
# X lines) has no sizes of its own, so its study is of that kind.
namespace eval ::sizing::definition {
    variable study {}
    proc start {sizes} {
        variable study
        dict set study start $sizes
    }
    proc phase {kind keys tag values} {
        variable study
        if {$kind ni {widths ratio}} {
            error "phase kind '$kind' is not widths or ratio"
        }
        if {![llength $values]} {
            error "phase $tag has no alternative"
        }
        if {$kind eq "widths"} {
            foreach value $values {
                if {[llength $value] != [llength $keys]} {
                    error "phase $tag: '$value' does not give one width for each of $keys"
                }
            }
        }
        dict lappend study phases [dict create kind $kind keys $keys tag $tag values $values]
    }
    proc column {header args} {
        variable study
        if {![llength $args]} {
            error "column '$header' names no size"
        }
        dict lappend study columns [list $header $args]
    }
    proc point {text} {
        variable study
        dict set study point [string trim $text]
    }
    proc comparison {name spec} {
        variable study
        foreach key {label parts start point} {
            if {![dict exists $spec $key]} {
                error "comparison $name has no $key"
            }
        }
        foreach {instance kind part ports} [dict get $spec parts] {
            if {$kind ni {cell kit}} {
                error "comparison $name: part $instance is of kind '$kind', not cell or kit"
            }
        }
        dict set spec point [string trim [dict get $spec point]]
        dict set study comparisons $name $spec
    }
}

proc ::sizing::load_study {cell} {
    variable here
    variable root
    set file [file join $here $cell.tcl]
    if {![file readable $file]} {
        error "sizing: no study of $cell ($file)"
    }
    set ::sizing::definition::study [dict create cell $cell comparisons {}]
    if {[catch {namespace eval ::sizing::definition [list source $file]} msg]} {
        error "sizing: $file: $msg"
    }
    set study $::sizing::definition::study
    foreach key {start point} {
        if {![dict exists $study $key]} {
            error "sizing: $file sets no $key"
        }
    }
    # A study with no phase runs the cell as drawn, and without sizes to vary it needs no
    # column.
    if {![dict exists $study phases]} {
        dict set study phases {}
        if {![dict exists $study columns]} {
            dict set study columns {}
        }
    } elseif {![dict exists $study columns]} {
        error "sizing: $file sets no columns"
    }
    if {[dict get $study start] eq "source"} {
        set source [::kavel::cell::load [file join $root cells $cell.tcl]]
        dict set study start [dict create {*}[dict get $source sizes]]
    }
    return $study
}

# SIZES OF EACH ALTERNATIVE
proc ::sizing::on_grid {w} {
    set w [expr {max($w, [::kavel::tech::get mos_wmin])}]
    return [format %.3f [expr {round($w / 0.005) * 0.005}]]
}

# The alternatives of one phase from the base, a result. The first phase has no base and
# starts from start; its names carry the tag and the widths, later names the base's name.
proc ::sizing::alternatives {phase base start} {
    set alternatives {}
    set tag [dict get $phase tag]
    if {$base eq ""} {
        set prefix ${tag}_
        set sizes $start
    } else {
        set prefix [dict get $base name]_$tag
        set sizes [dict get $base sizes]
    }
    foreach value [dict get $phase values] {
        set next $sizes
        if {[dict get $phase kind] eq "widths"} {
            foreach key [dict get $phase keys] w $value {
                dict set next $key $w
            }
            lappend alternatives $prefix[join $value _] $next
        } else {
            foreach group [dict get $phase keys] {
                dict set next wn_$group [on_grid [expr {$value * [dict get $sizes wn_clk]}]]
                dict set next wp_$group [on_grid [expr {$value * [dict get $sizes wp_clk]}]]
            }
            lappend alternatives $prefix$value $next
        }
    }
    return $alternatives
}

# ONE ALTERNATIVE
proc ::sizing::header {folder name} {
    variable corners
    foreach {corner process vdd temp} $corners {
        if {$corner eq $name} {
            return [::kavel::rate::write_header [file join $folder header_$name.spice] \
                        $process $vdd $temp]
        }
    }
    error "sizing: no corner $name"
}

proc ::sizing::run_one {study name sizes folder} {
    variable root
    set cell [dict get $study cell]
    set log [file join $folder steps.log]
    set result [dict create name $name sizes $sizes]
    set magicrc [::kavel::kit::magicrc]
    set build [file join $folder build]
    set subcells [subcells [::kavel::cell::load [file join $root cells $cell.tcl]]]

    # draw and extract, a composite's subcells first with their source's sizes
    if {[catch {
        foreach sub $subcells {
            exec env CELL=$sub BUILD=$build \
                magic -dnull -noconsole -rcfile $magicrc [file join $root tools magic draw_cell.tcl] \
                >> $log 2>@1
            exec tclsh [file join $root tools emit_spice.tcl] $sub \
                [file join $build spice $sub.spice] >> $log 2>@1
        }
        exec env CELL=$cell BUILD=$build SIZES=$sizes \
            magic -dnull -noconsole -rcfile $magicrc [file join $root tools magic draw_cell.tcl] \
            >> $log 2>@1
        exec tclsh [file join $root tools emit_spice.tcl] $cell \
            [file join $build spice $cell.spice] $sizes >> $log 2>@1
    } msg]} {
        set why [lindex [lsearch -all -inline -not -regexp \
                             [regexp -all -line -inline {^(draw_cell|emit_spice)\.tcl: .*$} [read_text $log]] \
                             {^draw_cell\.tcl: \S+ drawn; }] 0]
        return [dict set result failed "not drawn: [string map {| /} $why]"]
    }
    if {![regexp "draw_cell\\.tcl: $cell drawn; Magic's own rule check counts (\\d+)" [read_text $log] -> count]} {
        error "sizing: $log gives no rule check count of $cell"
    }
    dict set result magic_drc $count
    dict set result area_um2 [format %.2f [lef_area [file join $build views lef $cell.lef] $cell]]

    # signoff reads a composite's subcircuits from the schematics of the cells listed
    file mkdir [file join $folder signoff]
    set listed [join [lmap one [concat $subcells $cell] {format {"%s"} $one}] {, }]
    set f [open [file join $folder signoff study.toml] w]
    puts $f "kind = \"cells\"\nkit = \"ihp-sg13g2\"\n\[library\]\ncells = \[$listed\]"
    puts $f "layout = \"build/gds/{cell}.gds\"\nschematic = \"build/spice/{cell}.spice\""
    close $f
    if {[catch {
        exec sh -c "cd '$folder' && signoff extract signoff/study.toml $cell" >> $log 2>@1
    } msg]} {
        set why [lindex [regexp -all -line -inline {^FAIL .*$} [read_text $log]] 0]
        return [dict set result failed "not extracted: [string map {| /} $why]"]
    }
    set netlist [file join $folder build extracted $cell.spice]
    return [measure $result $folder $netlist [file join $root bench rate_$cell.tcl] {} \
                [dict get $study point]]
}

# Rate searches, the rates between the limits, CLK-to-Q and energy of one netlist, on the
# rate bench's fixture with the keys of changes replaced.
proc ::sizing::measure {result folder netlist fixture changes point} {
    variable root
    set log [file join $folder steps.log]

    # rate searches
    set report [list ::sizing::log_line $log]
    foreach {corner search key} {slow fmax fmax_slow typ fmax fmax_typ slow fmin fmin_slow fasthot fmin fmin_fasthot} {
        set context [context $fixture $changes [header $folder $corner] $netlist \
                         [file join $folder rate_$corner] $report]
        if {[catch {::kavel::rate::search_$search $context} found]} {
            dict set result $key "run failed: [lindex [split $found \n] 0]"
            continue
        }
        lassign $found figure why
        dict set result $key [expr {$figure eq "" ? "not bracketed: $why" : $figure}]
    }

    # rates between the limits: slow up to its fmax, fast-hot up to the fmin search's top
    foreach {corner low high} [list slow fmin_slow fmax_slow fasthot fmin_fasthot ""] {
        set low [dict get $result $low]
        set high [expr {$high eq "" ? [lindex $::kavel::rate::fmin_ends 1] : [dict get $result $high] * 1e9}]
        if {![string is double -strict $low] || ![string is double -strict $high]} {
            continue
        }
        set context [context $fixture $changes [header $folder $corner] $netlist \
                         [file join $folder rate_$corner] $report]
        if {[catch {::kavel::rate::gaps $context [expr {$low * 1e6}] $high} gap]} {
            set gap "run failed"
        }
        dict set result gap_$corner $gap
    }

    # CLK-to-Q and energy
    foreach corner {typ slow} {
        set run [file join $folder point_$corner]
        file mkdir $run
        file copy -force [header $folder $corner] [file join $run header.spice]
        file copy -force $netlist [file join $run cell.spice]
        file copy -force [file join $root study sizing point.sp] $run
        write_text [file join $run dut.spice] $point\n
        lassign [::kavel::rate::run_ngspice $run point.sp] - text
        dict for {measure value} [point_figures $text $run] {
            dict set result ${measure}_$corner $value
        }
    }
    return $result
}

# The figures that the energy and delay deck printed, "failed" for one it did not. A start
# on a node the netlist lacks is an error: ngspice only warns and starts from another state.
proc ::sizing::point_figures {text run} {
    set wrong [lsearch -inline -regexp [split $text \n] {IC on non-existent node}]
    if {$wrong ne ""} {
        error "sizing: the deck in $run: [string trim $wrong]"
    }
    set figures {}
    foreach measure {clk_to_q_rise clk_to_q_fall energy_per_cycle} {
        if {[regexp -line "^$measure\\s+=\\s+(\\S+)" $text -> value] && [string is double -strict $value]} {
            dict set figures $measure $value
        } else {
            dict set figures $measure failed
        }
    }
    return $figures
}

proc ::sizing::context {fixture changes header netlist dir report} {
    set context [::kavel::rate::context $fixture $header $netlist $dir $report]
    dict set context fixture [dict merge [dict get $context fixture] $changes]
    return $context
}

# The library cells and parts that a composite's X lines place, each once, a subcell's own
# subcells before it. The study draws them into the alternative's build folder, where the
# composite's drawing reads their .mag and LEF. A cell that is no composite has none.
proc ::sizing::subcells {cell} {
    set dir [file dirname [dict get $cell file]]
    set name [dict get $cell name]
    set found {}
    foreach instance [dict get $cell instances] {
        set sub [dict get $instance cell]
        set source [::kavel::cell::source_file $dir $sub]
        if {![file readable $source]} {
            error "sizing: $name [dict get $instance name] is $sub, which has no source $source\
                   to draw"
        }
        foreach inner [concat [subcells [::kavel::cell::load $source]] $sub] {
            if {$inner ni $found} {
                lappend found $inner
            }
        }
    }
    return $found
}

# COMPARISONS
# A row built from extracted netlists that are not the study's alternatives: each part is
# a kavel cell extracted by signoff (build/extracted) or a kit cell extracted here by Magic,
# joined in a wrapper with the ports of the study's cell, and run through that cell's rate
# bench with the wrapper in its place.
proc ::sizing::run_comparison {study name folder} {
    variable root
    set spec [dict get $study comparisons $name]
    set cell [dict get $study cell]
    set log [file join $folder steps.log]
    set result [dict create name $name label [dict get $spec label] sizes {}]
    set texts {}
    set defined {}
    set origins {}
    set area 0.0
    foreach {instance kind part ports} [dict get $spec parts] {
        if {$kind eq "cell"} {
            set netlist [file join $root build extracted $part.spice]
            set lef [file join $root build views lef $part.lef]
            set source [file join $root cells $part.tcl]
            foreach path [list $netlist $lef] {
                if {![file readable $path]} {
                    error "sizing: $name needs $path (make extract)"
                }
            }
            if {![dict exists $defined $part]} {
                set loaded [::kavel::cell::load $source]
                dict set defined $part [read_text $netlist]
                same_devices [dict get $defined $part] $loaded $netlist
                if {![llength [dict get $result sizes]]} {
                    dict set result sizes [dict create {*}[dict get $loaded sizes]]
                }
                lappend origins "$part from [file join build extracted $part.spice]"
            }
        } else {
            set lef [file join [::kavel::kit::dir] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
            if {![dict exists $defined $part]} {
                set kit [file join $folder kit]
                if {[catch {
                    exec env CELL=$part BUILD=$kit magic -dnull -noconsole \
                        -rcfile [::kavel::kit::magicrc] [file join $root study sizing extract_kit_cell.tcl] \
                        >> $log 2>@1
                }]} {
                    error "sizing: $name: Magic did not extract $part (see $log)"
                }
                dict set defined $part [kit_netlist [read_text [file join $kit $part.spice]] $part]
                lappend origins "$part extracted by Magic from the kit's GDS"
            }
        }
        lappend texts [dict get $defined $part]
        set area [expr {$area + [lef_area $lef $part]}]
    }
    dict set result area_um2 [format %.2f $area]
    set source [::kavel::cell::load [file join $root cells $cell.tcl]]
    set ports [lmap port [dict get $source ports] {lindex $port 0}]
    set top [wrapper $name $ports [dict get $spec parts] $texts]
    check_start $name [dict get $spec start] [dict get $spec parts] $texts $top
    set netlist [file join $folder build extracted $name.spice]
    file mkdir [file dirname $netlist]
    write_text $netlist "* $name: written by study/sizing/run.tcl $cell, [join $origins {, }]\n[join [concat [dict values $defined] [list $top]] \n]"

    return [measure $result $folder $netlist [file join $root bench rate_$cell.tcl] \
                [dict create cell $name start [dict get $spec start]] [dict get $spec point]]
}

# An extracted netlist must hold exactly the source's devices (model, w and l), so that a
# netlist extracted before the sizes changed is refused.
proc ::sizing::same_devices {text cell file} {
    set drawn {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && [regexp {^sg13_lv_[np]mos$} [lindex $words 5]]} {
            set w [lindex [regexp -inline {\sw=([0-9.]+)u} $line] 1]
            set l [lindex [regexp -inline {\sl=([0-9.]+)u} $line] 1]
            if {$w eq "" || $l eq ""} {
                error "sizing: $file: device '[lindex $words 0]' has no w or l in um"
            }
            lappend drawn [format "%s %.3f %.3f" [lindex $words 5] $w $l]
        }
    }
    set wanted {}
    foreach device [dict get $cell devices] {
        lappend wanted [format "%s %.3f %.3f" [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    if {[lsort $drawn] ne [lsort $wanted]} {
        error "sizing: $file does not hold the devices of [dict get $cell file] (make extract)"
    }
}

# A kit cell's netlist from Magic as signoff gives a kavel cell's: every sg13_lv device
# with pre_layout=0, because the extracted capacitances replace the model's own estimate,
# and no capacitor of zero farads. Trailing "$" remarks are dropped.
proc ::sizing::kit_netlist {text cell} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trimright [regsub {\s+\$.*$} $line ""]]
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            set found [expr {$found || $inside}]
        } elseif {$first in {.ends .end}} {
            if {$inside && $first eq ".ends"} {
                lappend lines $line
            }
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^x\S*$} $first] && [regexp {^sg13_lv_[np]mos$} [lindex $words 5]]} {
            append line " pre_layout=0"
        } elseif {[string match c* $first] && [llength $words] == 4} {
            set value [lindex $words 3]
            if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $value -> number unit]
                    || ![string is double -strict $number]} {
                error "sizing: $cell: capacitor '[string trim $line]' has no value in farads"
            }
            if {$number == 0} {
                continue
            }
        }
        lappend lines $line
    }
    if {!$found} {
        error "sizing: Magic's netlist holds no subcircuit $cell"
    }
    return [join $lines \n]\n
}

# Every start node of a comparison is a net of the wrapper (xdut.NET) or a net inside one of
# its parts (xdut.INSTANCE.NET). ngspice only warns about an .ic on a node it lacks, and the
# run would start from a state nobody set.
proc ::sizing::check_start {name start parts texts top} {
    if {[llength $start] % 2} {
        error "sizing: $name: start '$start' is not a list of nodes and levels"
    }
    set inner {}
    foreach {instance kind part map} $parts text $texts {
        dict set inner [string tolower $instance] [list $part [subckt_nets $text $part]]
    }
    foreach {node level} $start {
        set path [split [string tolower $node] .]
        if {[lindex $path 0] ne "xdut" || [llength $path] ni {2 3}} {
            error "sizing: $name: start node $node is neither xdut.NET nor xdut.INSTANCE.NET"
        }
        if {[llength $path] == 2} {
            if {[lindex $path 1] ni [subckt_nets $top $name]} {
                error "sizing: $name: start node $node: the wrapper has no net [lindex $path 1]"
            }
            continue
        }
        lassign $path - instance net
        if {![dict exists $inner $instance]} {
            error "sizing: $name: start node $node: the wrapper has no instance $instance"
        }
        lassign [dict get $inner $instance] part nets
        if {$net ni $nets} {
            error "sizing: $name: start node $node: $part has no net $net"
        }
    }
}

# The nets of cell in a netlist text, in lower case as ngspice names them: its ports and the
# nodes of its X, C and R lines. An X line's nodes come before its model or subcircuit, which
# is the last word before the first parameter.
proc ::sizing::subckt_nets {text cell} {
    set nets [lmap port [subckt_ports $text $cell] {string tolower $port}]
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        switch -glob -- $first {
            x* {
                set parameter [lsearch -glob $words *=*]
                set nodes [lrange $words 1 [expr {($parameter < 0 ? [llength $words] : $parameter) - 2}]]
            }
            c* - r* {
                set nodes [lrange $words 1 2]
            }
            default {
                set nodes {}
            }
        }
        foreach node $nodes {
            if {$node ni $nets} {
                lappend nets $node
            }
        }
    }
    return $nets
}

# The .subckt ports of cell in a netlist text.
proc ::sizing::subckt_ports {text cell} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "sizing: no subcircuit $cell in its netlist"
}

# The wrapper: one instance a part, its ports joined by name through the part's map; every
# port of every part is mapped, and every wrapper port reaches a part.
proc ::sizing::wrapper {name ports parts texts} {
    set lines [list ".subckt $name [join $ports]"]
    set used {}
    foreach {instance kind part map} $parts text $texts {
        set nets {}
        set order [subckt_ports $text $part]
        foreach port $order {
            if {![dict exists $map $port]} {
                error "sizing: $name leaves port $port of $part unconnected"
            }
            lappend nets [dict get $map $port]
        }
        dict for {port net} $map {
            if {$port ni $order} {
                error "sizing: $name connects $part's port $port, which $part lacks"
            }
        }
        lappend used {*}$nets
        lappend lines "$instance [join $nets] $part"
    }
    foreach port $ports {
        if {$port ni $used} {
            error "sizing: $name leaves its port $port unconnected"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Width times height from the SIZE line of the cell's MACRO in a LEF file, in um2.
proc ::sizing::lef_area {file cell} {
    set text [read_text $file]
    if {![regexp -indices -line "^\\s*MACRO\\s+$cell\\s*\$" $text start]} {
        error "sizing: $file has no MACRO $cell"
    }
    if {![regexp -indices -line -start [lindex $start 1] "^\\s*END\\s+$cell\\s*\$" $text end]} {
        error "sizing: $file: MACRO $cell has no END"
    }
    set macro [string range $text [lindex $start 0] [lindex $end 1]]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "sizing: $file: MACRO $cell states no SIZE"
    }
    return [expr {$width * $height}]
}

proc ::sizing::log_line {log line} {
    set f [open $log a]
    puts $f $line
    close $f
}

proc ::sizing::read_text {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

proc ::sizing::write_text {file text} {
    set f [open $file w]
    puts -nonewline $f $text
    close $f
}

# POOL
# Each job runs in its own tclsh, at most jobs at once, in the order given. A job is an
# alternative (its sizes) or a comparison (its name alone).
proc ::sizing::run_all {cell todo jobs fresh} {
    variable out
    variable script
    set pending {}
    foreach {name sizes} $todo {
        set done [file join $out $cell $name result.txt]
        if {$fresh || ![file exists $done]} {
            lappend pending $name $sizes
        }
    }
    set running {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set pending [lassign $pending name sizes]
            set chan [open |[list tclsh $script $cell -one $name $sizes 2>@1] r]
            dict set running $chan $name
        }
        set chan [lindex [dict keys $running] 0]
        set text [read $chan]
        if {[catch {close $chan} msg]} {
            puts "sizing: [dict get $running $chan] stopped: $msg"
        }
        puts -nonewline $text
        dict unset running $chan
    }
    set results {}
    foreach {name sizes} $todo {
        set file [file join $out $cell $name result.txt]
        if {![file exists $file]} {
            error "sizing: $name left no result"
        }
        lappend results [read_text $file]
    }
    return $results
}

# CHOICE
# The cell's slow-corner rows in the locked limits: the least fmax (GHz) and the greatest
# fmin (MHz) of rows CELL_fmax and CELL_fmin.
proc ::sizing::rows {file cell} {
    set specs {}
    set inside 0
    foreach line [split [read_text $file] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq "\[\[spec\]\]"}]
            if {$inside} {
                lappend specs {}
            }
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            set spec [lindex $specs end]
            dict set spec $key [string trim $value]
            lset specs end $spec
        }
    }
    set rows {}
    foreach {row bound} {fmax min fmin max} {
        foreach spec $specs {
            if {[dict exists $spec name] && [dict get $spec name] eq "${cell}_$row"} {
                if {![dict exists $spec $bound] || ![string is double -strict [dict get $spec $bound]]} {
                    error "sizing: row ${cell}_$row in $file has no number for $bound"
                }
                dict set rows $row [dict get $spec $bound]
            }
        }
        if {![dict exists $rows $row]} {
            error "sizing: $file has no row ${cell}_$row"
        }
    }
    return $rows
}

# The best alternative draws clean in Magic, passes both slow-corner rows and every rate
# between its limits, and has the highest slow fmax; a tie goes to the one listed first.
proc ::sizing::best {results rows} {
    set best ""
    foreach result $results {
        if {[dict exists $result failed]} {
            continue
        }
        set fmax [dict get $result fmax_slow]
        set fmin [dict get $result fmin_slow]
        if {![string is double -strict $fmax] || ![string is double -strict $fmin]} {
            continue
        }
        if {$fmax < [dict get $rows fmax] || $fmin > [dict get $rows fmin]
            || [dict get $result gap_slow] ne "" || [dict get $result magic_drc] != 0} {
            continue
        }
        if {$best eq "" || $fmax > [dict get $best fmax_slow]} {
            set best $result
        }
    }
    if {$best eq ""} {
        error "sizing: no alternative meets the slow-corner rows"
    }
    return $best
}

# One phase's alternatives on the pool, with the comparisons in the first batch.
proc ::sizing::batch {todo} {
    variable pool
    dict with pool {}
    set results [run_all $cell [concat $todo $extra] $jobs $fresh]
    set n [expr {[llength $todo] / 2}]
    dict lappend pool compared {*}[lrange $results $n end]
    dict set pool extra {}
    return [lrange $results 0 [expr {$n - 1}]]
}

# The phases in order, each from the best of all results before it. runner takes the
# alternatives (name sizes ...) and returns their results. Returns {phases chosen}. A study
# with no phase runs the start alone, under the cell's name, and chooses nothing.
proc ::sizing::study {study rows runner} {
    if {![llength [dict get $study phases]]} {
        set cell [dict get $study cell]
        return [list [list $cell [{*}$runner [list $cell [dict get $study start]]]] ""]
    }
    set phases {}
    set all {}
    set base ""
    foreach phase [dict get $study phases] {
        set results [{*}$runner [alternatives $phase $base [dict get $study start]]]
        lappend phases [dict get $phase tag] $results
        lappend all {*}$results
        set base [best $all $rows]
    }
    return [list $phases $base]
}

# TABLE
proc ::sizing::cell_text {result key {scale 1} {format %.3g}} {
    if {[dict exists $result failed]} {
        return "-"
    }
    set value [dict get $result $key]
    if {[string is double -strict $value]} {
        return [format $format [expr {$value * $scale}]]
    }
    # a run folder is named by its step alone
    return [regsub -all { in /\S*/([^/\s,]+)} $value { in step \1}]
}

proc ::sizing::gap_text {result corner} {
    if {![dict exists $result gap_$corner] || [dict get $result gap_$corner] eq ""} {
        return ""
    }
    set gap [dict get $result gap_$corner]
    if {[string is double -strict $gap]} {
        return " (fails at [format %.3g [expr {$gap / 1e6}]] MHz)"
    }
    return " ($gap)"
}

proc ::sizing::row {columns result name} {
    set s [dict get $result sizes]
    set row [list $name]
    foreach column $columns {
        lassign $column header keys
        set widths {}
        foreach key $keys {
            # if, not expr: expr would write 0.40 as 0.4
            if {[dict exists $s $key]} {
                lappend widths [dict get $s $key]
            } else {
                lappend widths -
            }
        }
        lappend row [join $widths /]
    }
    lappend row [expr {[dict exists $result magic_drc] ? [dict get $result magic_drc] : "-"}]
    if {[dict exists $result failed]} {
        lappend row "[dict get $result failed]" - - - - - - -
    } else {
        lappend row [dict get $result area_um2] \
            "[cell_text $result fmax_slow 1 %.3f][gap_text $result slow]" \
            [cell_text $result fmax_typ 1 %.3f] [cell_text $result fmin_slow] \
            "[cell_text $result fmin_fasthot][gap_text $result fasthot]" \
            [cell_text $result energy_per_cycle_typ 1e15 %.1f] \
            "[cell_text $result clk_to_q_rise_typ 1e12 %.0f]/[cell_text $result clk_to_q_fall_typ 1e12 %.0f]" \
            "[cell_text $result clk_to_q_rise_slow 1e12 %.0f]/[cell_text $result clk_to_q_fall_slow 1e12 %.0f]"
    }
    return "| [join $row { | }] |"
}

proc ::sizing::table {columns phases chosen comparisons run} {
    set headers [list alternative]
    foreach column $columns {
        lappend headers [lindex $column 0]
    }
    lappend headers {Magic DRC} {area (um2)} {fmax slow (GHz)} {fmax typ (GHz)} \
        {fmin slow-hot (MHz)} {fmin fast-hot (MHz)} {energy per cycle, 1 GHz, typ (fJ)} \
        {CLK-to-Q rise/fall typ (ps)} {CLK-to-Q rise/fall slow (ps)}
    set lines [list "<!-- generated by 'make study-sizing' (study/sizing/run.tcl); do not edit -->" \
                   "Run: $run." "" \
                   "| [join $headers { | }] |" \
                   "|[string repeat ---| [llength $headers]]"]
    foreach {phase results} $phases {
        foreach result $results {
            set name [dict get $result name]
            if {$chosen ne "" && $name eq [dict get $chosen name]} {
                set name "**$name** (chosen)"
            }
            lappend lines [row $columns $result $name]
        }
    }
    foreach result $comparisons {
        lappend lines [row $columns $result [dict get $result label]]
    }
    return [join $lines \n]
}

proc ::sizing::write_doc {cell text} {
    variable doc
    set body [read_text $doc]
    set begin "<!-- begin table $cell -->"
    set end "<!-- end table $cell -->"
    set a [string first $begin $body]
    set b [string first $end $body]
    if {$a < 0 || $b < $a} {
        error "sizing: $doc has no table markers for $cell"
    }
    set body "[string range $body 0 [expr {$a + [string length $begin] - 1}]]\n$text\n[string range $body $b end]"
    write_text $doc $body
}

# The source's sizes, when an alternative has exactly them.
proc ::sizing::source_alternative {phases sizes} {
    foreach {phase results} $phases {
        foreach result $results {
            set same 1
            dict for {key value} $sizes {
                if {![dict exists $result sizes $key] || [dict get $result sizes $key] != $value} {
                    set same 0
                }
            }
            if {$same} {
                return [dict get $result name]
            }
        }
    }
    return ""
}

# MAIN
proc ::sizing::main {argv} {
    variable out
    variable root
    variable limits
    set usage "usage: tclsh study/sizing/run.tcl CELL ?-jobs N? ?-fresh 1?"
    if {![llength $argv] || [string match -* [lindex $argv 0]]} {
        error $usage
    }
    set argv [lassign $argv cell]
    set study [load_study $cell]
    if {[lindex $argv 0] eq "-one"} {
        lassign $argv - name sizes
        set folder [file join $out $cell $name]
        file delete -force $folder
        file mkdir $folder
        if {[dict exists $study comparisons $name]} {
            set result [run_comparison $study $name $folder]
        } else {
            set result [run_one $study $name $sizes $folder]
        }
        write_text [file join $folder result.txt] $result\n
        puts "sizing: $cell $name done"
        return
    }
    set jobs [exec nproc]
    set fresh 0
    foreach {option value} $argv {
        switch -- $option {
            -jobs {set jobs $value}
            -fresh {set fresh 1}
            default {error $usage}
        }
    }
    set rows [rows $limits $cell]

    # Comparisons run beside the first phase, whose alternatives rarely fill the pool.
    set extra {}
    foreach name [dict keys [dict get $study comparisons]] {
        lappend extra $name {}
    }
    variable pool [dict create cell $cell jobs $jobs fresh $fresh extra $extra compared {}]
    lassign [study $study $rows ::sizing::batch] phases chosen
    set count 0
    foreach {phase results} $phases {
        incr count [llength $results]
    }

    set commit [exec git -C $root rev-parse --short HEAD]
    set dirty [expr {[exec git -C $root status --porcelain] ne ""}]
    set alternatives [expr {$chosen eq "" ? "the cell as drawn" : "$count alternatives"}]
    set run "`tclsh study/sizing/run.tcl $cell` on commit $commit with $alternatives,\
             [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    if {$dirty} {
        append run ". The tree held uncommitted changes"
    }
    if {$chosen ne ""} {
        set source [dict get [::kavel::cell::load [file join $root cells $cell.tcl]] sizes]
        set same [source_alternative $phases $source]
        append run [expr {$same eq "" ? ". No alternative has the source's sizes"
                          : ". The source's sizes are those of $same"}]
    }
    write_doc $cell [table [dict get $study columns] $phases $chosen [dict get $pool compared] $run]
    if {$chosen eq ""} {
        puts "sizing: $cell: run as drawn"
    } else {
        puts "sizing: $cell: chosen [dict get $chosen name]: [dict get $chosen sizes]"
    }
}

if {[file normalize $::argv0] eq $::sizing::script} {
    if {[catch {::sizing::main $argv} msg]} {
        puts stderr [expr {[string match "sizing: *" $msg] ? $msg : "sizing: $msg"}]
        exit 1
    }
}
