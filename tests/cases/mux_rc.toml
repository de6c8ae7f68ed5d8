include = "signoff/obs8.limits.toml"
name = "obs8_rc"

[vars]
build = "obs8"
mux = "kt_mux8"
parasitics = "rc"

[library]
cells = ["kt_tap_strip_p", "kt_tap_strip_n", "kt_tgate", "kt_tgate_b", "kt_tgate_min", "kt_channel",
         "kt_mirror_n", "kt_mirror_p", "kt_rails", "kt_slice", "kt_addr"]
layout = "build/$build/cells/{cell}.gds"
schematic = "build/$build/spice/{cell}.spice"

# with -D parasitics=c the same stack comes without wire resistance
[[cell]]
name = "$mux"
layout = "build/$build/gds/$mux.gds"
parasitics = "$parasitics"
