* ------------------------------------------------------------------
* bias.spice  Itot source, rail follower and bias generator
* ------------------------------------------------------------------
* The rail loop is left open here: VRS is the follower's source and
* the rail node that every block uses, VRF the shunt device's drain.

.subckt bias VDD VSS IREF VRS VRF VC NB1 NB2 NB3 NB4 PB1 PB2 PB3 PB4
+ NBB VBN VD0 CI CO
xitot    VDD IREF VC VBP VSS itot
xrail    VDD VSS VRS VRF NBR rail
xbiasgen VDD VSS IREF VRS VC NB1 NB2 NB3 NB4 PB1 PB2 PB3 PB4 NBR NBB
+ VBN VBP VD0 CI CO biasgen
.ends bias
