v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
biasgen.sch  bias currents and voltages from IREF
------------------------------------------------------------} -40 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=VR}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=VC}
C {devices/opin.sym} -200 150 0 0 {name=p6 lab=NB1}
C {devices/opin.sym} -200 180 0 0 {name=p7 lab=NB2}
C {devices/opin.sym} -200 210 0 0 {name=p8 lab=NB3}
C {devices/opin.sym} -200 240 0 0 {name=p9 lab=NB4}
C {devices/opin.sym} -200 270 0 0 {name=p10 lab=PB1}
C {devices/opin.sym} -200 300 0 0 {name=p11 lab=PB2}
C {devices/opin.sym} -200 330 0 0 {name=p12 lab=PB3}
C {devices/opin.sym} -200 360 0 0 {name=p13 lab=PB4}
C {devices/opin.sym} -200 390 0 0 {name=p14 lab=NBR}
C {devices/opin.sym} -200 420 0 0 {name=p15 lab=NBB}
C {devices/opin.sym} -200 450 0 0 {name=p16 lab=VBN}
C {devices/opin.sym} -200 480 0 0 {name=p17 lab=VBP}
C {devices/opin.sym} -200 510 0 0 {name=p18 lab=VD0}
C {devices/opin.sym} -200 540 0 0 {name=p19 lab=CI}
C {devices/opin.sym} -200 570 0 0 {name=p20 lab=CO}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPNB1 L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=tap_nb1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {one MI finger, 100 nA} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MCNB1 L=0.6 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l5 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l7 sig_type=std_logic lab=tap_nb1}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {cascode, MCI density} 300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPNB2 L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 30 0 1 {name=l9 sig_type=std_logic lab=tap_nb2}
C {devices/lab_pin.sym} 600 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {one MI finger, 100 nA} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MCNB2 L=0.6 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 30 0 1 {name=l13 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 860 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l15 sig_type=std_logic lab=tap_nb2}
C {devices/lab_pin.sym} 900 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {cascode, MCI density} 820 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=MPNB3 L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l17 sig_type=std_logic lab=tap_nb3}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {one MI finger, 100 nA} 1080 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MCNB3 L=0.6 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l21 sig_type=std_logic lab=NB3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l23 sig_type=std_logic lab=tap_nb3}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cascode, MCI density} 1340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=MPNB4 L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l25 sig_type=std_logic lab=tap_nb4}
C {devices/lab_pin.sym} 80 260 0 0 {name=l26 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {one MI finger, 100 nA} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=MCNB4 L=0.6 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 290 0 1 {name=l29 sig_type=std_logic lab=NB4}
C {devices/lab_pin.sym} 340 260 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 230 0 1 {name=l31 sig_type=std_logic lab=tap_nb4}
C {devices/lab_pin.sym} 380 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {cascode, MCI density} 300 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=MPNBR L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 290 0 1 {name=l33 sig_type=std_logic lab=tap_nbr}
C {devices/lab_pin.sym} 600 260 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 640 230 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {one MI finger, 100 nA} 560 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 260 0 0 {name=MCNBR L=0.6 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 290 0 1 {name=l37 sig_type=std_logic lab=NBR}
C {devices/lab_pin.sym} 860 260 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 900 230 0 1 {name=l39 sig_type=std_logic lab=tap_nbr}
C {devices/lab_pin.sym} 900 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {cascode, MCI density} 820 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 260 0 0 {name=MPNBB L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 290 0 1 {name=l41 sig_type=std_logic lab=tap_nbb}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 260 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {one MI finger, 100 nA} 1080 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=MCNBB L=0.6 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l45 sig_type=std_logic lab=NBB}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l47 sig_type=std_logic lab=tap_nbb}
C {devices/lab_pin.sym} 1420 260 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {cascode, MCI density} 1340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MPVBN L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 550 0 1 {name=l49 sig_type=std_logic lab=tap_vbn}
C {devices/lab_pin.sym} 80 520 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 490 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 520 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {one MI finger, 100 nA} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=MCVBN L=0.6 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 550 0 1 {name=l53 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 340 520 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 490 0 1 {name=l55 sig_type=std_logic lab=tap_vbn}
C {devices/lab_pin.sym} 380 520 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {cascode, MCI density} 300 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=MPVD0 L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 550 0 1 {name=l57 sig_type=std_logic lab=tap_vd0}
C {devices/lab_pin.sym} 600 520 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 640 490 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 520 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {one MI finger, 100 nA} 560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 520 0 0 {name=MCVD0 L=0.6 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 550 0 1 {name=l61 sig_type=std_logic lab=VD0}
C {devices/lab_pin.sym} 860 520 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 900 490 0 1 {name=l63 sig_type=std_logic lab=tap_vd0}
C {devices/lab_pin.sym} 900 520 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {cascode, MCI density} 820 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 520 0 0 {name=MPNGATE L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 550 0 1 {name=l65 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1160 490 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 520 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {one MI finger, 100 nA, no cascode: VBP is made from this branch,} 1080 580 0 0 0.2 0.2 {}
T {and a cascode gated by VBP here leaves a zero-current state at power-up} 1080 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 780 0 0 {name=MND L=18 W=1.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 750 0 1 {name=l73 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 80 780 0 0 {name=l74 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 120 810 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 780 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {NMOS reference diode, two 50 nA units} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=MPB1 L=18 W=1.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 1 {name=l77 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 340 780 0 0 {name=l78 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 380 810 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 780 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {100 nA sink} 300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=MPB2 L=18 W=1.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 1 {name=l81 sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 600 780 0 0 {name=l82 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 640 810 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 780 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {100 nA sink} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=MPB3 L=18 W=1.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 750 0 1 {name=l85 sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 860 780 0 0 {name=l86 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 900 810 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 780 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {100 nA sink} 820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 780 0 0 {name=MPB4 L=18 W=1.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 750 0 1 {name=l89 sig_type=std_logic lab=PB4}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l90 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1160 810 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 780 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {100 nA sink} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=MSBP L=18 W=1.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l93 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l94 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {100 nA into the VBP diode} 1340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=MBP L=6 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l97 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l98 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {VBP diode, VSD of MI 0.16 to 0.19 V} 40 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1040 0 0 {name=MFI L=1.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l102 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l103 sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {Vsh follower on VR, lvt W/L 8 sets Vsh near 0.45 V at tt} 300 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 1040 0 0 {name=MFO L=1.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l106 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l107 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 640 1040 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {Vsh follower on VC, matched to MFI} 560 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1040 0 0 {name=MSI L=18 W=1.5 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l109 sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l110 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1040 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {150 nA follower sink} 820 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1040 0 0 {name=MSO L=18 W=1.5 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1010 0 1 {name=l113 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l114 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1160 1070 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1040 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {150 nA follower sink} 1080 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=MD0 L=1.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1010 0 1 {name=l117 sig_type=std_logic lab=VD0}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l118 sig_type=std_logic lab=VD0}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1040 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {VD0 diode, 0.48 V at tt} 1340 1100 0 0 0.2 0.2 {}
