* ------------------------------------------------------------------
* chunorm.spice  four-channel translinear current normalizer
* ------------------------------------------------------------------
.include bias.spice

* ==================================================================
* Top level with every loop closed
* ==================================================================
.subckt chunorm VDD VSS VREF IREF IN1 IN2 IN3 IN4 OUT1 OUT2 OUT3 OUT4 RSSI
xopen VDD VSS VREF IREF IN1 IN2 IN3 IN4 IN1 IN2 IN3 IN4
+ G1 G2 G3 G4 G1 G2 G3 G4 VR VR OUT1 OUT2 OUT3 OUT4 RSSI RSSI
+ CI1 CI2 CI3 CI4 CI1 CI2 CI3 CI4 CO1 CO2 CO3 CO4 CO1 CO2 CO3 CO4
+ VDD VDD VDD chunorm_open
.ends chunorm

* ==================================================================
* Top level with each loop on a pair of ports
* ==================================================================
* INSn/INFn   conveyor sense input and cascode source (IN loop)
* GDn/Gn      conveyor driver output and core gate line (D loop)
* VRS/VRF     rail follower source and shunt drain (rail loop)
* RSSI/RSSIN  buffer output and inverting input (buffer loop)
* RIn/CIn     input drain regulator and input cascode gate (XI loop)
* ROn/COn     output drain regulator and output cascode gate (XO loop)
* VDD feeds the bias block, VDDC the conveyors, VDDM the mirrors and
* their regulators, VDDA the buffer, so that each block's supply
* current can be read apart.
.subckt chunorm_open VDD VSS VREF IREF INS1 INS2 INS3 INS4 INF1 INF2 INF3 INF4
+ GD1 GD2 GD3 GD4 G1 G2 G3 G4 VRS VRF OUT1 OUT2 OUT3 OUT4 RSSI RSSIN
+ RI1 RI2 RI3 RI4 CI1 CI2 CI3 CI4 RO1 RO2 RO3 RO4 CO1 CO2 CO3 CO4
+ VDDC VDDM VDDA

* bias, Itot and rail
xbias VDD VSS IREF VRS VRF VC NB1 NB2 NB3 NB4 PB1 PB2 PB3 PB4 NBB VBN VD0
+ CI CO bias

* conveyors with their input drain regulators
xconveyor1 VDDC VSS VREF VD0 INS1 INF1 D1 GD1 NB1 PB1 VRS XI1 RI1 XR
+ conveyor
xconveyor2 VDDC VSS VREF VD0 INS2 INF2 D2 GD2 NB2 PB2 VRS XI2 RI2 XR
+ conveyor
xconveyor3 VDDC VSS VREF VD0 INS3 INF3 D3 GD3 NB3 PB3 VRS XI3 RI3 XR
+ conveyor
xconveyor4 VDDC VSS VREF VD0 INS4 INF4 D4 GD4 NB4 PB4 VRS XI4 RI4 XR
+ conveyor

* translinear core, both cascode rows regulated
xcore VRS VC G1 G2 G3 G4 D1 D2 D3 D4 Y1 Y2 Y3 Y4 CI1 CI2 CI3 CI4 CO1 CO2 CO3 CO4
+ XI1 XI2 XI3 XI4 XO1 XO2 XO3 XO4 VSS core

* core output currents, read by the benches
vcore1 Y1 YM1 0
vcore2 Y2 YM2 0
vcore3 Y3 YM3 0
vcore4 Y4 YM4 0

* output mirrors with their output drain regulators
xmirror1 YM1 OUT1 VBN VSS VDDM VC XO1 RO1 G1 START1 mirror
xmirror2 YM2 OUT2 VBN VSS VDDM VC XO2 RO2 G2 START2 mirror
xmirror3 YM3 OUT3 VBN VSS VDDM VC XO3 RO3 G3 START3 mirror
xmirror4 YM4 OUT4 VBN VSS VDDM VC XO4 RO4 G4 START4 mirror

* start-up path currents, read by the share bench
vstart1 START1 VSS 0
vstart2 START2 VSS 0
vstart3 START3 VSS 0
vstart4 START4 VSS 0

* RSSI buffer
xbuffer VDDA VSS VC RSSIN RSSI NBB buffer
.ends chunorm_open
