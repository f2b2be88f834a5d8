# a small configuration for tools/crossings.py: two cells with views of their own, two benches
include = "signoff/none.limits.toml"

[library]
cells = ["rt_a", "rt_b"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "rt_a"
layout = "build/layout/rt_a.gds"
parasitics = "c"
extracted = "build/extracted/rt_a_merged.spice"

[[cell]]
name = "rt_b"
schematic = "build/sim/rt_b.spice"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "span"
deck = "benches/span.sp"

[[bench]]
name = "cal"
command = "python3 benches/cal_post.py"
cell = ["rt_a", "rt_b"]
minutes = 90

[[spec]]
name = "row"
figure = "span.f_low_ghz"
max = 1
