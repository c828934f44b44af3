v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
mirror.sch  output mirror, drain regulator and drain neutralizer
------------------------------------------------------------} -200 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 -580 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 -560 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -300 -540 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -300 -520 0 0 {name=p5 lab=VDD}
C {devices/ipin.sym} -300 -500 0 0 {name=p6 lab=VC}
C {devices/ipin.sym} -300 -480 0 0 {name=p7 lab=XO}
C {devices/opin.sym} -300 -460 0 0 {name=p8 lab=RO}
C {devices/ipin.sym} -300 -440 0 0 {name=p9 lab=G}
C {devices/iopin.sym} -300 -420 0 0 {name=p10 lab=START}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=8 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=source_in}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {80 um2 per side holds the 250 nA copy near 1.5% sigma} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MC1 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l5 lab=IN}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l6 lab=VBI}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l7 lab=source_in}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l8 lab=VSS}
T {wide and short, so its VGS stays below the mirror's} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2 L=8 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l9 lab=source_out}
C {devices/lab_pin.sym} 380 100 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 420 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l12 lab=VSS}
T {matched to M1} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MC2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l14 lab=VBI}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l15 lab=source_out}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l16 lab=VSS}
T {matched to MC1} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=MBI L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l17 lab=VBI}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l18 lab=VBI}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l20 lab=VSS}
T {own cascode bias, 0.12 of the channel current at 1/1800 of MC1's W/L, holds VDS of M1 near 4 UT; W 0.42 at L 20 has a negative Pclm on the ss card} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MB L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 1 {name=l21 lab=VBN}
C {devices/lab_pin.sym} 780 150 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 820 180 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 150 0 1 {name=l24 lab=VSS}
T {VBN diode, a quarter of the 100 nA line, reference of the tail clamp} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=MLIM L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l27 lab=limit}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l28 lab=VSS}
T {caps the tail near 10 nA, so the pair spans fewer decades and XO moves less} 1360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=MT L=8 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l29 lab=limit}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l30 lab=IN}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l32 lab=VSS}
T {tail a seventh of the channel current, so the loop scales with it} 1360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MR L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l33 lab=P}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l34 lab=VC}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l36 lab=VSS}
T {reference side} 1360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=MA L=1 W=256 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l37 lab=RO}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l38 lab=XO}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l40 lab=VSS}
T {128 times MR's W/L at twice its current, so XO sits n UT ln 64 below VC; narrower pairs spread XO by 4 to 19 mV over the channel currents} 1760 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l42 lab=P}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l43 lab=P}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l44 lab=VDD}
T {one unit} 1360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MP2 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l46 lab=P}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l47 lab=RO}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l48 lab=VDD}
T {two units, so RO is pulled up by twice the tail at power-up} 1760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -150 0 0 {name=MT2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -180 0 1 {name=l49 lab=Q}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l50 lab=IN}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l52 lab=VSS}
T {a tenth of the channel current, unclamped} 2560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -400 0 0 {name=MP4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l54 lab=Q}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l55 lab=Q}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MP3 L=2 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l58 lab=Q}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l59 lab=VBI}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l60 lab=VDD}
T {1.2 times MP4, into the cascode bias} 2160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 150 0 0 {name=CR W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l61 lab=RO}
C {devices/lab_pin.sym} 1700 180 0 0 {name=l62 lab=G}
T {returned to the gate line, so the cascode gate follows it and XO stays put in a step; slow regulator pole} 1760 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 300 0 0 {name=CW1 m=1 value=50f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 270 0 1 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 200 330 0 1 {name=l64 lab=VSS}
T {output route to the next stage, wire estimate} 240 290 0 0 0.2 0.2 {}
T {drain neutralizer: N follows XO + (CA/C2) (XO - G), so CN carries the charge that the capacitance from XO to G needs and it stays out of the output} 3100 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -150 0 0 {name=MNA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -180 0 1 {name=l_MNA_d lab=DA}
C {devices/lab_pin.sym} 3080 -150 0 0 {name=l_MNA_g lab=XO}
C {devices/lab_pin.sym} 3120 -120 0 1 {name=l_MNA_s lab=NT}
C {devices/lab_pin.sym} 3120 -150 0 1 {name=l_MNA_b lab=VSS}
T {amplifier input on XO, small so that XO stays small} 3160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -150 0 0 {name=MNB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -180 0 1 {name=l_MNB_d lab=N}
C {devices/lab_pin.sym} 3680 -150 0 0 {name=l_MNB_g lab=SUM}
C {devices/lab_pin.sym} 3720 -120 0 1 {name=l_MNB_s lab=NT}
C {devices/lab_pin.sym} 3720 -150 0 1 {name=l_MNB_b lab=VSS}
T {matched to MNA} 3760 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=MPA L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -430 0 1 {name=l_MPA_d lab=VDD}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l_MPA_g lab=DA}
C {devices/lab_pin.sym} 3120 -370 0 1 {name=l_MPA_s lab=DA}
C {devices/lab_pin.sym} 3120 -400 0 1 {name=l_MPA_b lab=VDD}
T {mirror load} 3160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -400 0 0 {name=MPB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -430 0 1 {name=l_MPB_d lab=VDD}
C {devices/lab_pin.sym} 3680 -400 0 0 {name=l_MPB_g lab=DA}
C {devices/lab_pin.sym} 3720 -370 0 1 {name=l_MPB_s lab=N}
C {devices/lab_pin.sym} 3720 -400 0 1 {name=l_MPB_b lab=VDD}
T {matched to MPA} 3760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=MNT L=8 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 70 0 1 {name=l_MNT_d lab=NT}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l_MNT_g lab=VBN}
C {devices/lab_pin.sym} 3420 130 0 1 {name=l_MNT_s lab=VSS}
C {devices/lab_pin.sym} 3420 100 0 1 {name=l_MNT_b lab=VSS}
T {480 nA from VBN: at 400 nA the 1.9 pF of CN lags VC and overdrains XO, which then undershoots at ss, 0 C} 3460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -400 0 0 {name=MRA L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -430 0 1 {name=l_MRA_d lab=N}
C {devices/lab_pin.sym} 4280 -400 0 0 {name=l_MRA_g lab=MID}
C {devices/lab_pin.sym} 4320 -370 0 1 {name=l_MRA_s lab=MID}
C {devices/lab_pin.sym} 4320 -400 0 1 {name=l_MRA_b lab=N}
T {back-to-back diodes set the DC level of SUM; far above a gigaohm, so that the charge on CN returns too slowly to reach the outputs} 4360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -150 0 0 {name=MRB L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -180 0 1 {name=l_MRB_d lab=SUM}
C {devices/lab_pin.sym} 4280 -150 0 0 {name=l_MRB_g lab=MID}
C {devices/lab_pin.sym} 4320 -120 0 1 {name=l_MRB_s lab=MID}
C {devices/lab_pin.sym} 4320 -150 0 1 {name=l_MRB_b lab=N}
T {matched to MRA, in its well on N, so that no well junction leaks from SUM to the substrate} 4360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -400 0 0 {name=CN W=30.68 L=30.68 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -430 0 0 {name=l_CN_t lab=N}
C {devices/lab_pin.sym} 4900 -370 0 0 {name=l_CN_b lab=XO}
T {1.9 pF, so that CN CA / C2 cancels 3.8 of the 5 pF from XO to G; 2 pF overdrains XO at ss, 0 C, where the MIM is high} 4960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -150 0 0 {name=C2 W=15.56 L=15.56 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -180 0 0 {name=l_C2_t lab=N}
C {devices/lab_pin.sym} 4900 -120 0 0 {name=l_C2_b lab=SUM}
T {feedback, 0.5 pF} 4960 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 100 0 0 {name=CA W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 70 0 0 {name=l_CA_t lab=G}
C {devices/lab_pin.sym} 4900 130 0 0 {name=l_CA_b lab=SUM}
T {twice C2, so N moves twice as far as XO - G and stays in range while a channel moves three decades from where the diodes last settled} 4960 90 0 0 0.2 0.2 {}
T {power-up reset: SUM is held on N until PUB has charged, so the neutralizer starts at its DC level whatever the supply ramp left on SUM} 5500 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -400 0 0 {name=MPU1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 -430 0 1 {name=l_MPU1_s lab=VDD}
C {devices/lab_pin.sym} 5480 -400 0 0 {name=l_MPU1_g lab=SB}
C {devices/lab_pin.sym} 5520 -370 0 1 {name=l_MPU1_d lab=PUM}
C {devices/lab_pin.sym} 5520 -400 0 1 {name=l_MPU1_b lab=VDD}
T {two in series from the start-up bias, about 90 pA into PUB} 5560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -280 0 0 {name=MPU2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 -310 0 1 {name=l_MPU2_s lab=PUM}
C {devices/lab_pin.sym} 5480 -280 0 0 {name=l_MPU2_g lab=SB}
C {devices/lab_pin.sym} 5520 -250 0 1 {name=l_MPU2_d lab=PUB}
C {devices/lab_pin.sym} 5520 -280 0 1 {name=l_MPU2_b lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 -100 0 0 {name=CPU W=14.14 L=14.14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5500 -130 0 0 {name=l_CPU_t lab=PUB}
C {devices/lab_pin.sym} 5500 -70 0 0 {name=l_CPU_b lab=VSS}
T {0.4 pF: the switch lets go 3 to 4 ms after the ramp, once the 1 nA drains have settled; an earlier release left N 0.13 V high} 5560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 100 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 70 0 1 {name=l_MSW_s lab=SUM}
C {devices/lab_pin.sym} 5480 100 0 0 {name=l_MSW_g lab=PUG}
C {devices/lab_pin.sym} 5520 130 0 1 {name=l_MSW_d lab=N}
C {devices/lab_pin.sym} 5520 100 0 1 {name=l_MSW_b lab=N}
T {reset switch, in the diodes' well on N; off with its gate at VDD} 5560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -400 0 0 {name=MIP1 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -430 0 1 {name=l_MIP1_t lab=VDD}
C {devices/lab_pin.sym} 6280 -400 0 0 {name=l_MIP1_g lab=PUB}
C {devices/lab_pin.sym} 6320 -370 0 1 {name=l_MIP1_b2 lab=PUN}
C {devices/lab_pin.sym} 6320 -400 0 1 {name=l_MIP1_b lab=VDD}
T {two long inverters, so that the switch turns off at once when PUB crosses about half the supply; a slowly rising gate left it clamping N at PUB plus a threshold for milliseconds; about 0.5 uA only while PUB crosses} 6360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -250 0 0 {name=MIN1 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -280 0 1 {name=l_MIN1_t lab=PUN}
C {devices/lab_pin.sym} 6280 -250 0 0 {name=l_MIN1_g lab=PUB}
C {devices/lab_pin.sym} 6320 -220 0 1 {name=l_MIN1_b2 lab=VSS}
C {devices/lab_pin.sym} 6320 -250 0 1 {name=l_MIN1_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -50 0 0 {name=MIP2 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -80 0 1 {name=l_MIP2_t lab=VDD}
C {devices/lab_pin.sym} 6280 -50 0 0 {name=l_MIP2_g lab=PUN}
C {devices/lab_pin.sym} 6320 -20 0 1 {name=l_MIP2_b2 lab=PUG}
C {devices/lab_pin.sym} 6320 -50 0 1 {name=l_MIP2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6300 100 0 0 {name=MIN2 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 70 0 1 {name=l_MIN2_t lab=PUG}
C {devices/lab_pin.sym} 6280 100 0 0 {name=l_MIN2_g lab=PUN}
C {devices/lab_pin.sym} 6320 130 0 1 {name=l_MIN2_b2 lab=VSS}
C {devices/lab_pin.sym} 6320 100 0 1 {name=l_MIN2_b lab=VSS}
C {sky130_fd_pr/diode.sym} 5500 300 0 0 {name=DW model=model__parasitic__diode_ps2dn area=16 perim=16 spiceprefix=X}
C {devices/lab_pin.sym} 5500 270 0 0 {name=l_DW_c lab=N}
C {devices/lab_pin.sym} 5500 330 0 0 {name=l_DW_a lab=VSS}
T {well of MRA, MRB and MSW to the substrate, 16 um2; the kit has no n-well diode, so its p-substrate to deep n-well junction stands in} 5560 290 0 0 0.2 0.2 {}
T {start-up: a regulator tail, capped near 10 nA by MLIM, only while the output cascode carries no current; an uncapped pull-down collapsed XO and a pull-down on RO upset the regulator balance with its junction leakage} 3100 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 750 0 0 {name=MSB1 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 720 0 1 {name=l_MSB1_d lab=SB}
C {devices/lab_pin.sym} 3080 750 0 0 {name=l_MSB1_g lab=VBN}
C {devices/lab_pin.sym} 3120 780 0 1 {name=l_MSB1_s lab=SBM}
C {devices/lab_pin.sym} 3120 750 0 1 {name=l_MSB1_b lab=VSS}
T {two in series, about 5 nA from VBN; W 0.42 at L 20 has a negative Pclm on the ss card} 3160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 500 0 0 {name=MSD L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 470 0 1 {name=l_MSD_d lab=VDD}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l_MSD_g lab=SB}
C {devices/lab_pin.sym} 3120 530 0 1 {name=l_MSD_s lab=SB}
C {devices/lab_pin.sym} 3120 500 0 1 {name=l_MSD_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 500 0 0 {name=MSP1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 470 0 1 {name=l_MSP1_d lab=VDD}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l_MSP1_g lab=SB}
C {devices/lab_pin.sym} 3720 530 0 1 {name=l_MSP1_s lab=SPM}
C {devices/lab_pin.sym} 3720 500 0 1 {name=l_MSP1_b lab=VDD}
T {four in series, about 45 pA into DEAD at every corner; a narrower pfet conducts more} 3760 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 750 0 0 {name=MSS L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 720 0 1 {name=l_MSS_d lab=DEAD}
C {devices/lab_pin.sym} 3680 750 0 0 {name=l_MSS_g lab=IN}
C {devices/lab_pin.sym} 3720 780 0 1 {name=l_MSS_s lab=VSS}
C {devices/lab_pin.sym} 3720 750 0 1 {name=l_MSS_b lab=VSS}
T {half of M1: the smallest channel, 0.33 nA, sinks nearly four times the pull-up and holds DEAD near VSS} 3760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 750 0 0 {name=MSU L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 720 0 1 {name=l_MSU_d lab=limit}
C {devices/lab_pin.sym} 4280 750 0 0 {name=l_MSU_g lab=DEAD}
C {devices/lab_pin.sym} 4320 780 0 1 {name=l_MSU_s lab=START}
C {devices/lab_pin.sym} 4320 750 0 1 {name=l_MSU_b lab=VSS}
T {long, so that it leaks below half a picoampere at 70 C with DEAD low, and small, so that DEAD rises in about a millisecond} 4360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 950 0 0 {name=MSB2 L=20 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 920 0 1 {name=l_MSB2_d lab=SBM}
C {devices/lab_pin.sym} 3080 950 0 0 {name=l_MSB2_g lab=VBN}
C {devices/lab_pin.sym} 3120 980 0 1 {name=l_MSB2_s lab=VSS}
C {devices/lab_pin.sym} 3120 950 0 1 {name=l_MSB2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3700 620 0 0 {name=MSP2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 590 0 1 {name=l_MSP2_d lab=SPM}
C {devices/lab_pin.sym} 3680 620 0 0 {name=l_MSP2_g lab=SB}
C {devices/lab_pin.sym} 3720 650 0 1 {name=l_MSP2_s lab=SPN}
C {devices/lab_pin.sym} 3720 620 0 1 {name=l_MSP2_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 740 0 0 {name=MSP3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 710 0 1 {name=l_MSP3_d lab=SPN}
C {devices/lab_pin.sym} 3680 740 0 0 {name=l_MSP3_g lab=SB}
C {devices/lab_pin.sym} 3720 770 0 1 {name=l_MSP3_s lab=SPO}
C {devices/lab_pin.sym} 3720 740 0 1 {name=l_MSP3_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 860 0 0 {name=MSP4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 830 0 1 {name=l_MSP4_d lab=SPO}
C {devices/lab_pin.sym} 3680 860 0 0 {name=l_MSP4_g lab=SB}
C {devices/lab_pin.sym} 3720 890 0 1 {name=l_MSP4_s lab=DEAD}
C {devices/lab_pin.sym} 3720 860 0 1 {name=l_MSP4_b lab=VDD}
T {power-up assist: until PUB passes an nfet threshold, an OTA holds XO at the regulator's level, and until the reset lets go the regulator tail is tripled, so that a 0.33 nA channel's drain settles in milliseconds} 3100 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1300 0 0 {name=MEWP L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1270 0 1 {name=l_MEWP_t lab=VDD}
C {devices/lab_pin.sym} 3080 1300 0 0 {name=l_MEWP_g lab=SB}
C {devices/lab_pin.sym} 3120 1330 0 1 {name=l_MEWP_b2 lab=EW}
C {devices/lab_pin.sym} 3120 1300 0 1 {name=l_MEWP_b lab=VDD}
T {tens of picoamperes from the start-up bias} 3160 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1500 0 0 {name=MEWN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1470 0 1 {name=l_MEWN_t lab=EW}
C {devices/lab_pin.sym} 3080 1500 0 0 {name=l_MEWN_g lab=PUB}
C {devices/lab_pin.sym} 3120 1530 0 1 {name=l_MEWN_b2 lab=VSS}
C {devices/lab_pin.sym} 3120 1500 0 1 {name=l_MEWN_b lab=VSS}
T {EW falls as PUB passes about 0.35 V, 1.6 ms after the ramp at tt} 3160 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1300 0 0 {name=MEBP L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1270 0 1 {name=l_MEBP_t lab=VDD}
C {devices/lab_pin.sym} 3680 1300 0 0 {name=l_MEBP_g lab=EW}
C {devices/lab_pin.sym} 3720 1330 0 1 {name=l_MEBP_b2 lab=EWB}
C {devices/lab_pin.sym} 3720 1300 0 1 {name=l_MEBP_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1500 0 0 {name=MEBN L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1470 0 1 {name=l_MEBN_t lab=EWB}
C {devices/lab_pin.sym} 3680 1500 0 0 {name=l_MEBN_g lab=EW}
C {devices/lab_pin.sym} 3720 1530 0 1 {name=l_MEBN_b2 lab=VSS}
C {devices/lab_pin.sym} 3720 1500 0 1 {name=l_MEBN_b lab=VSS}
T {EWB for the output switch} 3760 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1300 0 0 {name=MID L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1270 0 1 {name=l_MID_t lab=VDD}
C {devices/lab_pin.sym} 4280 1300 0 0 {name=l_MID_g lab=K}
C {devices/lab_pin.sym} 4320 1330 0 1 {name=l_MID_b2 lab=K}
C {devices/lab_pin.sym} 4320 1300 0 1 {name=l_MID_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1300 0 0 {name=MIM L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1270 0 1 {name=l_MIM_t lab=VDD}
C {devices/lab_pin.sym} 4880 1300 0 0 {name=l_MIM_g lab=K}
C {devices/lab_pin.sym} 4920 1330 0 1 {name=l_MIM_b2 lab=O}
C {devices/lab_pin.sym} 4920 1300 0 1 {name=l_MIM_b lab=VDD}
T {matched to MID} 4960 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1500 0 0 {name=MIR L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1470 0 1 {name=l_MIR_t lab=K}
C {devices/lab_pin.sym} 4280 1500 0 0 {name=l_MIR_g lab=VC}
C {devices/lab_pin.sym} 4320 1530 0 1 {name=l_MIR_b2 lab=TI}
C {devices/lab_pin.sym} 4320 1500 0 1 {name=l_MIR_b lab=VSS}
T {matched to MR} 4360 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1500 0 0 {name=MIA L=1 W=136 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1470 0 1 {name=l_MIA_t lab=O}
C {devices/lab_pin.sym} 4880 1500 0 0 {name=l_MIA_g lab=O}
C {devices/lab_pin.sym} 4920 1530 0 1 {name=l_MIA_b2 lab=TI}
C {devices/lab_pin.sym} 4920 1500 0 1 {name=l_MIA_b lab=VSS}
T {68 times MIR at equal currents, near the regulator pair's density ratio of 64; the OTA balances 1 to 5 mV from the pair over the corners, and 17 fingers gave the start-up bench its best worst corner} 4960 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1700 0 0 {name=MIEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1670 0 1 {name=l_MIEN_t lab=TI}
C {devices/lab_pin.sym} 4280 1700 0 0 {name=l_MIEN_g lab=EW}
C {devices/lab_pin.sym} 4320 1730 0 1 {name=l_MIEN_b2 lab=TIM}
C {devices/lab_pin.sym} 4320 1700 0 1 {name=l_MIEN_b lab=VSS}
T {OTA on while EW is high} 4360 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1900 0 0 {name=MILIM L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1870 0 1 {name=l_MILIM_t lab=TIM}
C {devices/lab_pin.sym} 4280 1900 0 0 {name=l_MILIM_g lab=VBN}
C {devices/lab_pin.sym} 4320 1930 0 1 {name=l_MILIM_b2 lab=TIB}
C {devices/lab_pin.sym} 4320 1900 0 1 {name=l_MILIM_b lab=VSS}
T {clamp near 10 nA, as MLIM} 4360 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 2100 0 0 {name=MIT L=1 W=25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 2070 0 1 {name=l_MIT_t lab=TIB}
C {devices/lab_pin.sym} 4280 2100 0 0 {name=l_MIT_g lab=IN}
C {devices/lab_pin.sym} 4320 2130 0 1 {name=l_MIT_b2 lab=VSS}
C {devices/lab_pin.sym} 4320 2100 0 1 {name=l_MIT_b lab=VSS}
T {about six times M1 (a short device carries about a third of its W/L ratio), so the OTA's transconductance is about twice the cascode's; short, so that its gate adds little to IN, where 480 um2 slowed the mirror by 2 us} 4360 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1800 0 0 {name=MIS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1770 0 1 {name=l_MIS_t lab=O}
C {devices/lab_pin.sym} 4880 1800 0 0 {name=l_MIS_g lab=EWB}
C {devices/lab_pin.sym} 4920 1830 0 1 {name=l_MIS_b2 lab=XO}
C {devices/lab_pin.sym} 4920 1800 0 1 {name=l_MIS_b lab=VC}
T {output switch in a well on VC, the one junction that the assist leaves on XO} 4960 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 1300 0 0 {name=MBS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 1270 0 1 {name=l_MBS_t lab=limit}
C {devices/lab_pin.sym} 5480 1300 0 0 {name=l_MBS_g lab=PUN}
C {devices/lab_pin.sym} 5520 1330 0 1 {name=l_MBS_b2 lab=BB}
C {devices/lab_pin.sym} 5520 1300 0 1 {name=l_MBS_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5500 1500 0 0 {name=MTB L=2 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 1470 0 1 {name=l_MTB_t lab=BB}
C {devices/lab_pin.sym} 5480 1500 0 0 {name=l_MTB_g lab=IN}
C {devices/lab_pin.sym} 5520 1530 0 1 {name=l_MTB_b2 lab=VSS}
C {devices/lab_pin.sym} 5520 1500 0 1 {name=l_MTB_b lab=VSS}
T {about twice MT, so the tail is three sevenths of the channel current until the reset lets go} 5560 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 1800 0 0 {name=MIO L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 1770 0 1 {name=l_MIO_t lab=VC}
C {devices/lab_pin.sym} 5480 1800 0 0 {name=l_MIO_g lab=EW}
C {devices/lab_pin.sym} 5520 1830 0 1 {name=l_MIO_b2 lab=O}
C {devices/lab_pin.sym} 5520 1800 0 1 {name=l_MIO_b lab=VC}
T {holds O at VC while the OTA is off, so that the switch sees only the drain offset} 5560 1790 0 0 0.2 0.2 {}
