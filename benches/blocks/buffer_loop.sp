RSSI buffer loop gain, Tian probe between OUT and INN
* ----------------------------------------------------------------------------
* buffer_loop.sp   RSSI buffer loop gain by Tian's method
* ----------------------------------------------------------------------------

* ============================================================================
* Supply, bias and load
* ============================================================================
VDD     VDD   0     {vdd}
VSS     VSS   0     0
IB      VDD   NB    100n
RB      VDD   NB    1G
VINP    INP   0     {vdd - 0.5}
CL      OUT   0     2p

* ============================================================================
* Loop break
* ============================================================================
VPROBE  INN   OUT   0  AC 1
IPROBE  0     INN   0  AC 0

XDUT    VDD VSS INP INN OUT NB  buffer

.control
save v(INN) v(OUT) i(VPROBE) i(VDD)
let supply = @VDD[dc]
let pm_worst = 1000
let ugf_low = 1e12
let ugf_high = 0
set sides = ( low mid high )
let side = 0

* Common mode over the input range of VC
foreach headroom 0.70 0.50 0.30
  let side = side + 1
  let level = supply - $headroom
  alter VINP dc = $&level
  alter @VPROBE[acmag] = 1
  alter @IPROBE[acmag] = 0
  op
  let follow_mv = 1000 * (v(OUT) - level)
  if abs(follow_mv) > 20
    echo "loop_fault_$sides[$&side] = 1"
  end

  * voltage injection
  ac dec 40 10 1G
  let vx = v(INN)
  let ix = i(VPROBE)
  set voltage_plot = $curplot

  * current injection
  alter @VPROBE[acmag] = 0
  alter @IPROBE[acmag] = 1
  ac dec 40 10 1G
  let vx1 = {$voltage_plot}.vx
  let ix1 = {$voltage_plot}.ix
  let vx2 = v(INN)
  let ix2 = i(VPROBE)
  let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase_ugf find loop_deg at = ugf
  let pm = 180 + phase_ugf
  let gain_db = loop_db[0]
  echo "pm_deg_$sides[$&side] = $&pm"
  echo "ugf_hz_$sides[$&side] = $&ugf"
  echo "dc_gain_db_$sides[$&side] = $&gain_db"
  if pm < pm_worst
    let pm_worst = pm
  end
  if ugf < ugf_low
    let ugf_low = ugf
  end
  if ugf > ugf_high
    let ugf_high = ugf
  end
end

* Worst case over the range
echo "pm_deg = $&pm_worst"
echo "ugf_hz_min = $&ugf_low"
echo "ugf_hz_max = $&ugf_high"
.endc
.end
