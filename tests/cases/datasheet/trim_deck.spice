trim deck for the datasheet tests
.include tests/cases/datasheet/trim_core.spice
xcore inp inn tankp tankn vdd 0 core
.end
