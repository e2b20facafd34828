include = "tests/cases/corners/limits.toml"
name = "corners-one"

[[corner]]
name = "typ_1p20V_25C"
lib = ["tests/cases/lookup.lib"]

[[corner]]
name = "slow_1p08V_125C"
