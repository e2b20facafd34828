include = "tests/cases/corners/limits.toml"

[[corner]]
name = "typ_1p20V_25C"
lib = ["tests/cases/lookup.lib"]
slow_1p08V_125C
