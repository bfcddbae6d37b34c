include = "signoff/limits.toml"

[[spec]]
name = "level_code"
about = "Error slicer's level code"
figure = "model.level_code"
min = 26
max = 230
