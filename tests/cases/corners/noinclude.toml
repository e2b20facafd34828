include = "tests/cases/corners/nothere.toml"

[[corner]]
name = "typ_1p20V_25C"
lib = ["tests/cases/lookup.lib"]
