# Run times test configuration
include = "signoff/small.limits.toml"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "pd"
deck = "benches/pd.sp"

[[spec]]
name = "dc_triangle"
figure = "dc.triangle_lsb"
max = 1
at = { vin_code = [16.3] }
