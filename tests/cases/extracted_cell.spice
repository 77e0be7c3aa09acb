* a cell as the extraction writes it, with a capacitor continued on a second line
.subckt divider top mid bottom vss
X0 top mid vss sky130_fd_pr__res_high_po_1p41 l=10
X1 mid bottom vss sky130_fd_pr__res_high_po_1p41
+ l=12
C0 top mid 1.2e-15
c1 mid vss
+ 3.4e-16
Cw2 bottom vss 5e-17
.ends
