* netlist_missing_include.sp - includes a file that is not there
.include absent_cells.spice
x1 n1 n2 0 cell
.end
