* netlist_lines.sp - continuations and comments
* ----------------------------------------------------------------------------
.subckt cell a b vss
* a comment line between a statement and its continuation
xm1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1
* inside a continuation
+ l = 0.5 $ inline comment
+ ad=0.6 ; another inline comment
   $ a line that is only a comment
.ends cell

x1 n1 n2 0 cell
.end
