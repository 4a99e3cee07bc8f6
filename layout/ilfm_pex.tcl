# ILFM core extraction for simulation, run from the project root in batch Magic after ilfm.tcl
cd build/layout

# flat copy under the cell's own name
load ilfm
cellname rename ilfm ilfm_drawn
box values 0 0 0 0
flatten ilfm
load ilfm
box values 0 0 0 0

# ports in the schematic's order
set ports {inp inn tankp tankn trim0 trim1 trim2 en nbias vdd vss}
set drawn {}
for {set i [port first]} {$i >= 0} {set i [port $i next]} { lappend drawn [port $i name] }
if {[lsort $drawn] ne [lsort $ports]} {
    puts "error: drawn ports {$drawn} are not the schematic's {$ports}"
    quit -noprompt
}
set index 1
foreach name $ports { port $name index $index; incr index }

# capacitance only
extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all

# Fingers of equal W and L on the same nets become one device with M.  Magic gives a merged
# device its first finger's junction areas times M, 30 % too much on bit 0's switch, so -d
# spreads each net's whole junction area over its devices by width.
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge conservative
ext2spice subcircuit top on
ext2spice -d -o ilfm.pex.spice
puts "ilfm.pex.spice written"
quit -noprompt
