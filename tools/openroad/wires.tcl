namespace eval ::kavel::openroad {
    # The signal nets of the block with two or more terminals and no wire, and the names of
    # the vias in its wires that are not the tech LEF's own (the router generated them).
    proc wire_faults {block tech_vias} {
        set unrouted {}
        set generated {}
        set decoder [odb::dbWireDecoder]
        foreach net [$block getNets] {
            if {[$net getSigType] in {POWER GROUND}} {
                continue
            }
            if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
                continue
            }
            set wire [$net getWire]
            if {$wire eq "NULL"} {
                lappend unrouted [$net getName]
                continue
            }
            $decoder begin $wire
            while {[set op [$decoder next]] != $odb::dbWireDecoder_END_DECODE} {
                if {$op == $odb::dbWireDecoder_VIA} {
                    set name [[$decoder getVia] getName]
                } elseif {$op == $odb::dbWireDecoder_TECH_VIA} {
                    set name [[$decoder getTechVia] getName]
                    if {$name in $tech_vias} {
                        continue
                    }
                } else {
                    continue
                }
                if {$name ni $generated} {
                    lappend generated $name
                }
            }
        }
        return [dict create unrouted $unrouted generated $generated]
    }
}
