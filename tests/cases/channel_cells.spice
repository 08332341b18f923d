* Two cells, one with MOSFETs and one without, for the hierarchy and block tests
.subckt cell a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 l=1 w=1
xm2 b a 0 0 sky130_fd_pr__pfet_01v8 l=1 w=1
.ends

.subckt twocaps a b
xc1 a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
