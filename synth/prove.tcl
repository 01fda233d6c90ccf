# Equivalence of a mapped netlist with its source

set top $::env(TOP)

# read the source as gold
foreach file $::env(VERILOG_FILES) {
    yosys read_verilog $file
}
yosys prep -flatten -top $top
yosys rename $top gold
yosys design -stash gold

# read the netlist over the cell models as gate
foreach file $::env(CELL_MODELS) {
    yosys read_verilog $file
}
yosys read_verilog $::env(NETLIST)
yosys prep -flatten -top $top
yosys rename $top gate
yosys design -stash gate

# prove the outputs equal
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert
