# small drawn-core configuration for the datasheet tests
include = "tests/cases/datasheet/core.limits.toml"
