v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core.sch  four-pair translinear normalizer core} -200 -500 0 0 0.5 0.5 {}
T {Min: hvt, L 0.5, W/L 30000 in 10 units of two 750 um fingers; L 0.35 bent 1.4 points more} -200 -430 0 0 0.25 0.25 {}
T {Mout: 12 units, 1.2 x Min, centres VC - VR and trims the card's weak-inversion bend} -200 -400 0 0 0.25 0.25 {}
T {cascodes: own wells, gates driven per channel so each drain can be held at one level} -200 -370 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VR}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=VC}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=G1}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=G2}
C {devices/ipin.sym} -300 -220 0 0 {name=p5 lab=G3}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=G4}
C {devices/opin.sym} -300 -180 0 0 {name=p7 lab=D1}
C {devices/opin.sym} -300 -160 0 0 {name=p8 lab=D2}
C {devices/opin.sym} -300 -140 0 0 {name=p9 lab=D3}
C {devices/opin.sym} -300 -120 0 0 {name=p10 lab=D4}
C {devices/opin.sym} -300 -100 0 0 {name=p11 lab=Y1}
C {devices/opin.sym} -300 -80 0 0 {name=p12 lab=Y2}
C {devices/opin.sym} -300 -60 0 0 {name=p13 lab=Y3}
C {devices/opin.sym} -300 -40 0 0 {name=p14 lab=Y4}
C {devices/ipin.sym} -300 -20 0 0 {name=p15 lab=CI1}
C {devices/ipin.sym} -300 0 0 0 {name=p16 lab=CI2}
C {devices/ipin.sym} -300 20 0 0 {name=p17 lab=CI3}
C {devices/ipin.sym} -300 40 0 0 {name=p18 lab=CI4}
C {devices/ipin.sym} -300 60 0 0 {name=p19 lab=CO1}
C {devices/ipin.sym} -300 80 0 0 {name=p20 lab=CO2}
C {devices/ipin.sym} -300 100 0 0 {name=p21 lab=CO3}
C {devices/ipin.sym} -300 120 0 0 {name=p22 lab=CO4}
C {devices/opin.sym} -300 140 0 0 {name=p23 lab=XI1}
C {devices/opin.sym} -300 160 0 0 {name=p24 lab=XI2}
C {devices/opin.sym} -300 180 0 0 {name=p25 lab=XI3}
C {devices/opin.sym} -300 200 0 0 {name=p26 lab=XI4}
C {devices/opin.sym} -300 220 0 0 {name=p27 lab=XO1}
C {devices/opin.sym} -300 240 0 0 {name=p28 lab=XO2}
C {devices/opin.sym} -300 260 0 0 {name=p29 lab=XO3}
C {devices/opin.sym} -300 280 0 0 {name=p30 lab=XO4}
C {devices/iopin.sym} -300 300 0 0 {name=p31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MIN1 L=0.5 W=1500 nf=2 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l101 lab=VR}
C {devices/lab_pin.sym} 20 0 0 1 {name=l102 lab=VR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l103 lab=G1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l104 lab=XI1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MCIN1 L=0.35 W=200 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l105 lab=XI1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l106 lab=XI1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l107 lab=CI1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l108 lab=D1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 0 0 0 {name=MOUT1 L=0.5 W=1500 nf=2 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l111 lab=VC}
C {devices/lab_pin.sym} 240 0 0 1 {name=l112 lab=VC}
C {devices/lab_pin.sym} 200 0 0 0 {name=l113 lab=G1}
C {devices/lab_pin.sym} 240 30 0 1 {name=l114 lab=XO1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 200 0 0 {name=MCOUT1 L=0.35 W=200 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 1 {name=l115 lab=XO1}
C {devices/lab_pin.sym} 240 200 0 1 {name=l116 lab=XO1}
C {devices/lab_pin.sym} 200 200 0 0 {name=l117 lab=CO1}
C {devices/lab_pin.sym} 240 230 0 1 {name=l118 lab=Y1}
T {W/L 570, weak inversion at 1 uA, about 0.6 pF of gate for a regulator to drive, 4 fingers of 50 um} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 0 0 0 {name=MIN2 L=0.5 W=1500 nf=2 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l201 lab=VR}
C {devices/lab_pin.sym} 520 0 0 1 {name=l202 lab=VR}
C {devices/lab_pin.sym} 480 0 0 0 {name=l203 lab=G2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l204 lab=XI2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MCIN2 L=0.35 W=200 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l205 lab=XI2}
C {devices/lab_pin.sym} 520 200 0 1 {name=l206 lab=XI2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l207 lab=CI2}
C {devices/lab_pin.sym} 520 230 0 1 {name=l208 lab=D2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MOUT2 L=0.5 W=1500 nf=2 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l211 lab=VC}
C {devices/lab_pin.sym} 740 0 0 1 {name=l212 lab=VC}
C {devices/lab_pin.sym} 700 0 0 0 {name=l213 lab=G2}
C {devices/lab_pin.sym} 740 30 0 1 {name=l214 lab=XO2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=MCOUT2 L=0.35 W=200 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l215 lab=XO2}
C {devices/lab_pin.sym} 740 200 0 1 {name=l216 lab=XO2}
C {devices/lab_pin.sym} 700 200 0 0 {name=l217 lab=CO2}
C {devices/lab_pin.sym} 740 230 0 1 {name=l218 lab=Y2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MIN3 L=0.5 W=1500 nf=2 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l301 lab=VR}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l302 lab=VR}
C {devices/lab_pin.sym} 980 0 0 0 {name=l303 lab=G3}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l304 lab=XI3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MCIN3 L=0.35 W=200 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l305 lab=XI3}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l306 lab=XI3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l307 lab=CI3}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l308 lab=D3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1220 0 0 0 {name=MOUT3 L=0.5 W=1500 nf=2 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l311 lab=VC}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l312 lab=VC}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l313 lab=G3}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l314 lab=XO3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 200 0 0 {name=MCOUT3 L=0.35 W=200 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l315 lab=XO3}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l316 lab=XO3}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l317 lab=CO3}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l318 lab=Y3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 0 0 0 {name=MIN4 L=0.5 W=1500 nf=2 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l401 lab=VR}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l402 lab=VR}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l403 lab=G4}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l404 lab=XI4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MCIN4 L=0.35 W=200 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l405 lab=XI4}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l406 lab=XI4}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l407 lab=CI4}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l408 lab=D4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1720 0 0 0 {name=MOUT4 L=0.5 W=1500 nf=2 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1740 -30 0 1 {name=l411 lab=VC}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l412 lab=VC}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l413 lab=G4}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l414 lab=XO4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 200 0 0 {name=MCOUT4 L=0.35 W=200 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l415 lab=XO4}
C {devices/lab_pin.sym} 1740 200 0 1 {name=l416 lab=XO4}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l417 lab=CO4}
C {devices/lab_pin.sym} 1740 230 0 1 {name=l418 lab=Y4}
