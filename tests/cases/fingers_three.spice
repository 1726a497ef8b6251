* three fingers of one pfet, alternately turned, and a two-finger nfet beside them
.subckt cell d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=0.7 pd=10.58 ps=5.29
X1 s g d b sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.7 as=1.45 pd=5.29 ps=10.58
X2 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.5
+ ad=1.45 as=0.7 pd=10.58 ps=5.29
X3 s g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4 0 g s 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X5 d g s b sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=0.7 pd=10.58 ps=5.29
Cw0 d 0 1.5e-15
Cw1 g s 2e-16
.ends cell
