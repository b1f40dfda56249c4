# Small configuration for the results tables test
include = "tests/cases/tables/small.limits.toml"

[library]
cells = ["div8", "cp", "capbank"]
schematic = "circuits/{cell}.sp"

[[cell]]
name = "capbank"
parasitics = "c"

[[bench]]
name = "divider"
command = "python3 benches/divider.py"
cell = ["div8"]

[[bench]]
name = "pump"
command = "python3 benches/pump.py"
cell = ["cp", "capbank"]

[[spec]]
name = "start"
figure = "startup.start_us"
max = 0.5
unit = "us"
about = "start time"
