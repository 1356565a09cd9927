# SUPPLIES
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# GRID
# The rows' Metal1 rails end on the Metal2 sides of a ring of Metal2 and Metal3, and the
# ring serves as the block's supply pins. The platform's grid needs a core of about 64 by
# 60 um (PDN-0185 below), and this one draws nothing over the rows.
define_pdn_grid -name block -voltage_domains CORE -pins {Metal2 Metal3}
add_pdn_ring -grid block -layers {Metal3 Metal2} -widths 1.2 -spacings 0.6 -core_offsets 0.6
add_pdn_stripe -grid block -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid block -layers {Metal1 Metal2}
add_pdn_connect -grid block -layers {Metal2 Metal3}
pdngen
