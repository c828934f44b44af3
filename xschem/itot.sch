v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
itot.sch  cascoded 1:1 PMOS Itot source
------------------------------------------------------------} -40 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=IREF}
C {devices/opin.sym} -200 60 0 0 {name=p3 lab=VC}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MI L=2.5 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=drain_in}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {mirror input, 10 x 20 um fingers, weak inversion at 1 uA, 500 um2 for 1% sigma} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MO L=2.5 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l5 sig_type=std_logic lab=drain_out}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {mirror output, matched to MI, own instance} 300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MCI L=0.6 W=100 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 30 0 1 {name=l9 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 600 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l11 sig_type=std_logic lab=drain_in}
C {devices/lab_pin.sym} 640 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {input cascode, W/L 200 keeps VSD near 4 UT} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MCO L=0.6 W=100 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 30 0 1 {name=l13 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 860 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l15 sig_type=std_logic lab=drain_out}
C {devices/lab_pin.sym} 900 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {output cascode, matched to MCI} 820 60 0 0 0.2 0.2 {}
