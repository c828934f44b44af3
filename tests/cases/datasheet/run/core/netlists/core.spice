* core, extracted by Magic
.subckt core VR VC G1 G2 G3 G4 VSS
X0 XI1 G1 VR VR sky130_fd_pr__pfet_01v8_hvt w=1000 l=0.5
X1 XO1 G1 VC VC sky130_fd_pr__pfet_01v8_hvt w=2000 l=0.5
X2 XI2 G2 VR VR sky130_fd_pr__pfet_01v8_hvt w=1000 l=0.5
X3 XO2 G2 VC VC sky130_fd_pr__pfet_01v8_hvt w=2000 l=0.5
X4 XI3 G3 VR VR sky130_fd_pr__pfet_01v8_hvt w=1000 l=0.5
X5 XO3 G3 VC VC sky130_fd_pr__pfet_01v8_hvt w=2000 l=0.5
X6 XI4 G4 VR VR sky130_fd_pr__pfet_01v8_hvt w=1000 l=0.5
X7 XO4 G4 VC VC sky130_fd_pr__pfet_01v8_hvt w=2000 l=0.5
X8 VR VR VR VR sky130_fd_pr__pfet_01v8_hvt w=1000 l=0.5
.ends
