# Run by block/kit_pin_access.py with the platform's settings in the environment, as the flow's config.mk
# exports them.

# PLATFORM AND PLACEMENT
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_def $::env(PLACEMENT_DEF)

# TRACKS AND ROUTING LAYERS, as floorplan.tcl sets them
source $::env(PLATFORM_DIR)/make_tracks.tcl
source $::env(FASTROUTE_TCL)

# PIN ACCESS, as global_route.tcl runs it
pin_access
write_db $::env(ACCESS_ODB)
