* Two gates of a linear stage, v(out) = 3 v(a) - 2 v(b). Transconductors stand in for the
* kit's devices, so that ngspice runs it without the kit.
.subckt stage a b out
xma 0 a out 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 mult=1 m=1
xmb[1] out b 0 0 sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 mult=1 m=1
rout out 0 1k
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b
gm d s g b 3m
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
gm d s g b 2m
.ends
