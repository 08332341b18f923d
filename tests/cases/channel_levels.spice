* A top level and two levels above the cells, for the hierarchy and block tests
xdut a b top
rload b 0 1k

.subckt top a b
xcore a b core
xcell a b cell
xfront a b front
.ends

.subckt core a b
xgm[1] a b cell
xr a b sky130_fd_pr__res_high_po_0p35 l=10
.ends

.subckt front a b
xtia a b cell
xcap a b twocaps
.ends
