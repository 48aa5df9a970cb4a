# the corners and the one row limit for tests/test_tables.py's fill (not a signoff configuration)
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "idd_fast"
figure = "idd.avg_ua"
max = 90
