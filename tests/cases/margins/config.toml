# Hand-written configuration for the margin table tests
include = "tests/cases/margins/limits.toml"

[[spec]]
name = "release_n16"
figure = "loop.release_n16_periods"
min = 16
max = 17
unit = "periods"
