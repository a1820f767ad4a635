# the netlist is final: no cell is resized or swapped for its twin, and S and SB are never buffered
set_dont_touch [get_cells *]
set_dont_touch [get_nets {S SB}]
