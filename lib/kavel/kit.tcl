namespace eval ::kavel::kit {
    variable default_root /opt/pdk
    variable kit_name ihp-sg13g2

    # The PDK_ROOT in force: the environment's, else the default.
    proc root {} {
        variable default_root
        if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
            return $::env(PDK_ROOT)
        }
        return $default_root
    }

    # The kit folder, after checking that the files kavel reads are there.
    proc dir {} {
        variable kit_name
        set root [root]
        set kit [file join $root $kit_name]
        foreach f [required_files] {
            set path [file join $kit $f]
            if {![file readable $path]} {
                error "kavel: no $kit_name kit under PDK_ROOT=$root: $path is missing"
            }
        }
        return $kit
    }

    proc required_files {} {
        return {
            libs.tech/magic/ihp-sg13g2.magicrc
            libs.tech/ngspice/.spiceinit
            libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
            libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
        }
    }

    proc magicrc {} {
        return [file join [dir] libs.tech/magic/ihp-sg13g2.magicrc]
    }
}
