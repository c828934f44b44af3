v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rail.sch  folded flipped-follower rail VR
------------------------------------------------------------} -40 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=VRS}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=VRF}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNB L=10 W=1.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {NB diode, two 50 nA units} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MLOAD L=10 W=1.5 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {standing load 0.5 uA, ten units} 300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MSA L=10 W=1.5 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l9 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 600 0 0 0 {name=l10 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 640 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {150 nA sink, MA plus MN} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MSB L=10 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l13 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 860 0 0 0 {name=l14 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 900 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {50 nA sink for MB} 820 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MSF L=10 W=1.5 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l17 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l18 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {150 nA fold sink, M1 gets 100 nA} 1080 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MSP L=10 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {50 nA into the PMOS diode} 1340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=MPD L=6 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 80 260 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {PMOS diode, 50 nA unit} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=MPM L=6 W=1.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 290 0 1 {name=l29 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 340 260 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 230 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {100 nA into MN and MB} 300 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=MPG L=6 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 290 0 1 {name=l33 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 600 260 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 640 230 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {50 nA load of the fold cascode} 560 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 260 0 0 {name=MA L=18 W=1.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 290 0 1 {name=l37 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 860 260 0 0 {name=l38 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 900 230 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {long L flattens VSG(MA) - VGS(MN) over corners} 820 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 260 0 0 {name=MN L=1.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l41 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l42 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1160 290 0 1 {name=l43 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 1160 260 0 1 {name=l44 sig_type=std_logic lab=ref_top}
T {sets VDD - VR = VSG(MA) - VGS(MN), body on source (deep n-well)} 1080 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 260 0 0 {name=MB L=3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l45 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l46 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l47 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1420 260 0 1 {name=l48 sig_type=std_logic lab=ref_mid}
T {replica of one M1 unit at the same 50 nA} 1340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 520 0 0 {name=M1 L=3 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 550 0 1 {name=l49 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 80 520 0 0 {name=l50 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 120 490 0 1 {name=l51 sig_type=std_logic lab=VRS}
C {devices/lab_pin.sym} 120 520 0 1 {name=l52 sig_type=std_logic lab=VRS}
T {follower, two MB units at 100 nA, low gm1 for the Miller split} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=MF L=1.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 1 {name=l53 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 340 520 0 0 {name=l54 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 380 550 0 1 {name=l55 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 380 520 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {fold cascode, sets fold near 0.2 V} 300 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=M2 L=1.2 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 550 0 1 {name=l57 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 600 520 0 0 {name=l58 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 640 490 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 520 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {shunt, 0.6 to 4.6 uA, W/L 40} 560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 520 0 0 {name=RZ L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 490 0 0 {name=l61 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 880 550 0 0 {name=l62 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 860 520 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {200 kOhm, zero in the left half plane down to 0.6 uA in M2} 820 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 520 0 0 {name=CC model=cap_mim_m3_1 W=30 L=25 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1140 490 0 0 {name=l64 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1140 550 0 0 {name=l65 sig_type=std_logic lab=VRF}
T {Miller capacitor, 4.5 pF for the 20 to 40 pF on VR} 1080 580 0 0 0.2 0.2 {}
