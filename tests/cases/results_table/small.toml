# the small specification with one row of the project's own
include = "tests/cases/results_table/small.limits.toml"

[[spec]]
name = "q_margin"
figure = "tune.q_margin"
min = 0.15
about = "room left in vq above the outermost settings"
