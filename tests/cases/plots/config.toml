include = "tests/cases/plots/limits.toml"

[[bench]]
name = "tempco"
deck = "benches/tempco.sp"
