# kavel row figures for IHP SG13G2: the one file that fixes them (architecture, section 5).
# Each figure was read from the kit by tech/kit_figures.py, which names its source per key;
# tests/kit_figures.test runs that script and fails on any figure that differs from this file.
# Lengths in um, as the kit's LEF states them.

namespace eval ::kavel::tech {
    variable figures [dict create \
        site_width        0.48 \
        site_height       3.78 \
        rail_width        0.44 \
        nwell_bottom      1.75 \
        nwell_top         4.17 \
        nwell_overhang    0.24 \
        psd_dev_bottom    1.76 \
        psd_dev_top       3.60 \
        psd_tie_bottom   -0.18 \
        psd_tie_top       0.18 \
        psd_overhang      0.07 \
        tie_vss_bottom   -0.15 \
        tie_vss_top       0.15 \
        tie_vdd_bottom    3.63 \
        tie_vdd_top       3.93 \
        tie_cont_size     0.16 \
        tie_cont_x0       0.16 \
        tie_cont_pitch    0.48 \
        tie_cont_vss_bottom -0.08 \
        tie_cont_vdd_bottom  3.70 \
        pin_grid          0.48 \
        pin_offset        0.00 \
        grid              0.005 \
        mos_wmin          0.15 \
        mos_lmin          0.13 \
        layer_metal1_pin  8/2 \
        layer_metal1_label 8/25 \
        layer_boundary    189/4 \
    ]

    # Tap policy: no tap cells. Every cell carries its own ties under both rails, as the
    # kit's cells do (pSD tie under VSS, NWell tie under VDD, one Cont per site).
    variable tap_policy "ties under both rails"

    proc get {key} {
        variable figures
        if {![dict exists $figures $key]} {
            error "kavel::tech: no row figure named '$key'"
        }
        return [dict get $figures $key]
    }
}
