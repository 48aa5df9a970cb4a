# the corners for tests/test_tables.py's fill (names only; not a signoff configuration)
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"
