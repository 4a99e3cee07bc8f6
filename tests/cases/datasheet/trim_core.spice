* core of the trim deck
.subckt core inp inn tankp tankn vdd vss
xilfm inp inn tankp tankn vdd vss ilfm
xbias vdd vss iref
.ends
