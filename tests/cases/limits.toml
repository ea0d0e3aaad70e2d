include = "tests/cases/limits_included.toml"

[[spec]]
name = "gain_1k_mismatch"
figure = "trim.gain_1k_db"
min = -0.3
max = 0.3
unit = "dB"
