# ==============================================================================
# results_schematic.toml   configuration case with no drawn cell
# ==============================================================================
include = "signoff/hagladder.limits.toml"

[library]
cells     = ["lossy_int", "bias"]
schematic = "build/xschem/{cell}.spice"
