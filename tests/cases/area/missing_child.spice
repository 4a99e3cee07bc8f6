* a top whose block is not in the netlist
.subckt sopquint_analog a b vdd vss
x1 a b vdd vss pair
.ends sopquint_analog
