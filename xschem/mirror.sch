v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror.sch  low-voltage cascode NMOS output mirror} -200 -300 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=6 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=source_in}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {80 um2 per side holds the 250 nA copy near 1.5% sigma} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MC1 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l5 lab=IN}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l7 lab=source_in}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l8 lab=VSS}
T {wide and short, so its VGS stays below the mirror's} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2 L=6 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l9 lab=source_out}
C {devices/lab_pin.sym} 380 100 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 420 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l12 lab=VSS}
T {matched to M1} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MC2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l15 lab=source_out}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l16 lab=VSS}
T {matched to MC1} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {VBN diode, a quarter of the 100 nA line} 860 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 300 0 0 {name=CW1 m=1 value=50f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 270 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 200 330 0 1 {name=l22 lab=VSS}
T {output route to the next stage, wire estimate} 240 290 0 0 0.2 0.2 {}
