v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
buffer.sch   RSSI buffer, two-stage Miller OTA
--------------------------------------------------------} -420 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode for the 100 nA from NB, unit of every NMOS source} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MT L=4 W=6 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 270 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 430 300 0 0 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 470 330 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {6 units of MB, 0.6 uA tail} 390 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 60 0 0 {name=M1 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 30 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 430 60 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 470 90 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 470 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {weak inversion, gm/ID near 22 /V at 0.3 uA} 390 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M2 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 880 60 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 920 90 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {weak inversion, gm/ID near 22 /V at 0.3 uA} 840 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -180 0 0 {name=M3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -150 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 430 -180 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 470 -210 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 -180 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {lvt, VSG near 0.43 V keeps M1 saturated up to VDD - 0.3 V} 390 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -180 0 0 {name=M4 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l21 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {lvt, matched to M3} 840 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -180 0 0 {name=M6 L=1 W=28 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l26 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1820 -210 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {7 units of M3 at 7x its current, no systematic offset} 1740 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MS L=4 W=21 nf=21 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l30 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {21 units of MB, 2.1 uA, sinks the output stage} 1740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 -20 0 0 {name=RZ L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 -50 0 0 {name=l33 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1350 10 0 0 {name=l34 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1330 -20 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {about 40 kOhm, moves the Miller zero into the left half plane} 1300 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 140 0 0 {name=CC W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 110 0 0 {name=l36 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1350 170 0 0 {name=l37 sig_type=std_logic lab=OUT}
T {about 1.2 pF for a GBW near 1 MHz, bottom plate on OUT} 1300 200 0 0 0.15 0.15 {}
