# CELL=ota1 magic -dnull -noconsole -rcfile ... layout/extract.tcl, run in the cell's extraction folder
# flat capacitance-only extraction of build/layout/CELL.gds into CELL.flat.spice

set cell $env(CELL)
gds readonly true
gds read ../$cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# every label a port, so inner labelled nets keep their names
port makeall
extract do local
extract all

# parallel fingers are joined by layout/netlist.py, which also names the devices
ext2spice lvs
ext2spice cthresh 0.01
ext2spice merge none
ext2spice format ngspice
ext2spice -o $cell.flat.spice ${cell}_flat
quit -noprompt
