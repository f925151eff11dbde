include = "datasheet.limits.toml"

[[spec]]
name = "summing_min"
figure = "qfg_line.summing_min_v"
min = 0.02
unit = "V"
about = "a project row"
