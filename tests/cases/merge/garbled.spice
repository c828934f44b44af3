.subckt pair VR G D
X0 VR G D VR sky130_fd_pr__pfet_01v8_hvt ad=1 pd=10 as=two ps=20 w=750 l=0.5
.ends pair
