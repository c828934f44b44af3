v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {conveyor.sch  detector current conveyor and gate-line driver} -200 -500 0 0 0.5 0.5 {}
T {IN loop: the OTA walks Mc's gate so that INS sits at VREF} -200 -440 0 0 0.25 0.25 {}
T {D loop: D integrates on CD, the driver moves G with a gain of about 2.5} -200 -410 0 0 0.25 0.25 {}
T {The driver's loads return to VDD, and VR sits a fixed 0.6 V below it, so G follows the rail} -200 -380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=VD0}
C {devices/ipin.sym} -300 -220 0 0 {name=p5 lab=INS}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=INF}
C {devices/iopin.sym} -300 -180 0 0 {name=p7 lab=D}
C {devices/opin.sym} -300 -160 0 0 {name=p8 lab=G}
C {devices/ipin.sym} -300 -140 0 0 {name=p9 lab=NB}
C {devices/ipin.sym} -300 -120 0 0 {name=p10 lab=PB}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=NB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode, 100 nA from NB, weak inversion so the sinks need little headroom} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNT1 L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=tail1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {driver half tail, 5 units, 0.5 uA} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 225 0 0 {name=MNT2 L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 195 0 1 {name=l64 lab=tail2}
C {devices/lab_pin.sym} -20 225 0 0 {name=l65 lab=NB}
C {devices/lab_pin.sym} 20 255 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 20 225 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNF L=4 W=100 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=G}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {follower sink, 25 units, 2.5 uA} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 lab=PB}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 lab=VDD}
T {bias diode, 100 nA into PB} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPT L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 lab=ota_tail}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 lab=VDD}
T {OTA tail, W/L 1/43 of the diode, about 2.3 nA; L 20 has a negative Pclm on the ss card} 60 590 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 0 0 0 {name=MA L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l21 lab=ota_tail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 lab=INS}
C {devices/lab_pin.sym} 520 30 0 1 {name=l23 lab=ota_out}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 lab=VDD}
T {hvt pair, so its sources sit high above 0.3 V} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 150 0 0 {name=MB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l25 lab=ota_tail}
C {devices/lab_pin.sym} 480 150 0 0 {name=l26 lab=VREF}
C {devices/lab_pin.sym} 520 180 0 1 {name=l27 lab=ota_mirror}
C {devices/lab_pin.sym} 520 150 0 1 {name=l28 lab=VDD}
T {matched to MA} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MLA L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l29 lab=ota_out}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 lab=ota_mirror}
C {devices/lab_pin.sym} 520 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l32 lab=VSS}
T {long mirror load for gain} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MLB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 420 0 1 {name=l33 lab=ota_mirror}
C {devices/lab_pin.sym} 480 450 0 0 {name=l34 lab=ota_mirror}
C {devices/lab_pin.sym} 520 480 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 520 450 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=COTA model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 1 {name=l37 lab=ota_out}
C {devices/lab_pin.sym} 500 630 0 1 {name=l38 lab=VSS}
T {3.6 pF keeps the IN loop well below the pole of Mc at 1 nA} 540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 750 0 0 {name=MC L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 720 0 1 {name=l39 lab=D}
C {devices/lab_pin.sym} 480 750 0 0 {name=l40 lab=ota_out}
C {devices/lab_pin.sym} 520 780 0 1 {name=l41 lab=INF}
C {devices/lab_pin.sym} 520 750 0 1 {name=l42 lab=VSS}
T {lvt and wide, so 1 uA passes with little gate drive} 560 740 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MD1 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l44 lab=d_shift}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l45 lab=tail1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l46 lab=VSS}
T {lvt pair, inputs lifted by the level shifters, MD1 drains straight to VDD} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 150 0 0 {name=MD2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l47 lab=drive}
C {devices/lab_pin.sym} 980 150 0 0 {name=l48 lab=reference_shift}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l49 lab=tail2}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l50 lab=VSS}
T {matched to MD1} 1060 140 0 0 0.2 0.2 {}
T {1.3 MOhm: 0.5 uA drops about 0.65 V, which puts G one follower VGS below VR} 1040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 450 0 0 {name=RL2 L=1300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l55 lab=drive}
C {devices/lab_pin.sym} 980 450 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MF L=0.5 W=100 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 980 600 0 0 {name=l58 lab=drive}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l59 lab=G}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l60 lab=VSS}
T {lvt follower in weak inversion, low VGS, 2.5 uA into a 40 pF gate line} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=CD L=20 W=250 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 980 750 0 0 {name=l62 lab=dz}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l71 lab=VSS}
T {accumulation capacitor, well on VSS, about 40 pF, D crossover near 0.9 Mrad/s at 1 uA} 1040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 150 0 0 {name=RS L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l68 lab=tail1}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l69 lab=tail2}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l70 lab=VSS}
T {degeneration sets the gain near 2.5 and widens the pair's range} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=MLS1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l72 lab=d_shift}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l73 lab=D}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l75 lab=d_shift}
T {level shifter, own well, lifts D about 0.4 V for the NMOS pair} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 550 0 0 {name=MLS2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l76 lab=reference_shift}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l77 lab=VD0}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l79 lab=reference_shift}
T {matched to MLS1} 1460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=MPS1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l81 lab=PB}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l82 lab=d_shift}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l83 lab=VDD}
T {shifter source, 2 units, 0.2 uA} 1460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=MPS2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l85 lab=PB}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l86 lab=reference_shift}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l87 lab=VDD}

T {XI loop: an NMOS pair compares XI with XR and drives the input cascode gate R} 1800 -440 0 0 0.25 0.25 {}
T {The pair tail is a copy of Min current, so the loop keeps its shape from 0.3 nA to 1 uA} 1800 -410 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p11 lab=VR}
C {devices/ipin.sym} -300 -80 0 0 {name=p12 lab=XI}
C {devices/opin.sym} -300 -60 0 0 {name=p13 lab=R}
C {devices/iopin.sym} -300 -40 0 0 {name=p14 lab=XR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=MCP L=0.5 W=750 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l101 lab=VR}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l102 lab=G}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l103 lab=copy}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l104 lab=VR}
T {one finger of Min, a 1/20 copy of the channel current} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MCD L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l105 lab=copy}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l106 lab=copy}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l108 lab=VSS}
T {copy diode} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MRT L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l109 lab=rtail}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l110 lab=copy}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l112 lab=VSS}
T {pair tail, 2 copy units, 0.1 times the channel current} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MR1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l113 lab=rmirror}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l114 lab=XR}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l115 lab=rtail}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l116 lab=VSS}
T {pair, regular Vth so that R can swing down to 0.5 V on ss, 0 C} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MR2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l117 lab=R}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l118 lab=XI}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l119 lab=rtail}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l120 lab=VSS}
T {matched to MR1, XI on the output side for an inverting loop} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MRL1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l122 lab=rmirror}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l123 lab=rmirror}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l124 lab=VDD}
T {mirror load from VDD, R reaches XI + 0.4 V on ff, 70 C} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 150 0 0 {name=MRL2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l126 lab=rmirror}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l127 lab=R}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l128 lab=VDD}
T {matched to MRL1} 2460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CR model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l129 lab=R}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l130 lab=G}
T {sets the XI loop crossover below the XI pole; returned to G, so the cascode gate follows the gate line and XI stays put} 2440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 450 0 0 {name=RX L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 420 0 1 {name=l131 lab=VR}
C {devices/lab_pin.sym} 2400 480 0 1 {name=l132 lab=XR}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l133 lab=VSS}
T {XR sits 0.2 V below VR at 100 nA} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MXR L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l134 lab=XR}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l135 lab=NB}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l137 lab=VSS}
T {reference sink, one NB unit} 2460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 750 0 0 {name=RZ L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l138 lab=D}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l139 lab=dz}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l140 lab=VSS}
T {zero in series with CD, placed on the follower pole} 1340 740 0 0 0.2 0.2 {}
