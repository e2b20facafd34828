include = "tests/cases/corners/limits.toml"
name = "corners-both"

[[corner]]
name = "typ_1p20V_25C"
lib = ["tests/cases/lookup.lib"]

[[corner]]
name = "slow_1p08V_125C"
lib = ["tests/cases/lookup.lib", "tests/cases/lookup.lib"]

[library]
cells = ["sg13g2_inv_1"]
