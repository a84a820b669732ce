include = "cases/datasheet_limits.toml"

[[cell]]
name = "prescaler"
schematic = "analog/prescaler.sp"
layout = "build/gds/prescaler.gds"

[[spec]]
name = "pfd_reset"
about = "Shortest up or down pulse (transistors)"
figure = "pfdcp.reset_ps"
min = 150
unit = "ps"
