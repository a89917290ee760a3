include = "tests/cases/runner/divider.limits.toml"

[[cell]]
name = "divider"
layout = ""
schematic = "tests/cases/runner/divider.spice"

[[bench]]
name = "divider"
deck = "tests/cases/runner/divider.sp"
post = "cat $SIGNOFF_DIR/divider.txt"
