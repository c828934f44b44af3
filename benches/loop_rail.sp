* loop_rail.sp  rail follower loop gain, probe between VRF and VRS
* ------------------------------------------------------------------
.include netlist/chunorm.spice
.include benches/fixture.spice

vdd   vdd   0  {vdd}
vnext vnext 0  {vdd}
xdut vdd vss vref iref in1 in2 in3 in4 in1 in2 in3 in4 g1 g2 g3 g4 g1 g2 g3 g4
+ vrs vrf out1 out2 out3 out4 rssi rssi
+ ri1 ri2 ri3 ri4 ri1 ri2 ri3 ri4 ro1 ro2 ro3 ro4 ro1 ro2 ro3 ro4 vdd vdd vdd chunorm_open

* Tian probe: voltage in series, current into the receiving side
vprobe vrs vrf 0 ac 1
iprobe 0 vrs 0 ac 0

.control
set num_threads=1

* load current from 4 nA to 4 uA in total
set cases = ( sum4n sum4u )
let lowest_vsd = 2
let index = 0
foreach each 1e-9 1e-6
  let index = index + 1
  alter idet1 dc = $each
  alter idet2 dc = $each
  alter idet3 dc = $each
  alter idet4 dc = $each
  op

  * the follower M1 must stay saturated at both ends of the load
  let vsd = v(vrs) - v(xdut.xbias.xrail.fold)
  if vsd < lowest_vsd
    let lowest_vsd = vsd
  end

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1 1g
  let vx1 = v(vrs)
  let ix1 = i(vprobe)
  set voltage_plot = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 1g
  let vx1 = {$voltage_plot}.vx1
  let ix1 = {$voltage_plot}.ix1
  let vx2 = v(vrs)
  let ix2 = i(vprobe)
  let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop_$cases[$&index].dat loop_db loop_deg
end
echo "m1_vsd_min_v = $&lowest_vsd"
.endc
.end
