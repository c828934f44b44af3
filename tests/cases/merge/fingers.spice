* core, extracted by Magic
.subckt pair VR G D XO VSS
X0 VR G D VR sky130_fd_pr__pfet_01v8_hvt ad=1 pd=10 as=2 ps=20 w=750 l=0.5
X1 D G VR VR sky130_fd_pr__pfet_01v8_hvt ad=3 pd=30 as=4 ps=40 w=750 l=0.5
X2 VR G D VR sky130_fd_pr__pfet_01v8_hvt ad=5 pd=50 as=6 ps=60
+ w=750 l=0.5
X3 D G XO XO sky130_fd_pr__pfet_01v8_lvt ad=7 pd=70 as=8 ps=80 w=50 l=0.35
X4 VR G D VR sky130_fd_pr__pfet_01v8_hvt ad=1 pd=10 as=1 ps=10 w=500 l=0.5
Cw0 D VSS 1.5e-15
Cw1 G VR 2e-15
.ends pair
