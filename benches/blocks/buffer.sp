RSSI buffer follower, DC range, 40 mV step and supply current
* ----------------------------------------------------------------------------
* buffer.sp   RSSI buffer follower, DC, step and supply current
* ----------------------------------------------------------------------------

* ============================================================================
* Supply, bias and load
* ============================================================================
VDD     VDD   0     {vdd}
VSS     VSS   0     0
IB      VDD   NB    100n
RB      VDD   NB    1G
CL      OUT   0     2p

* ============================================================================
* Input, VC seen through the core's output resistance
* ============================================================================
* The step falls 40 mV at 2 us and rises back at 12 us, with 100 ns edges.
VSTEP   SRC   0     PWL(0 0  2u 0  2.1u -40m  12u -40m  12.1u 0)
VCM     DRIVE SRC   {vdd - 0.5}
RSRC    DRIVE INP   20k

XDUT    VDD VSS INP OUT OUT NB  buffer

.control
save v(INP) v(OUT) i(VDD)
let supply = @VDD[dc]

* ============================================================================
* DC follow over the input range
* ============================================================================
let low = supply - 0.70
let high = supply - 0.30
dc VCM $&low $&high 5m
let offset_mv = 1000 * (v(OUT) - v(INP))
let points = length(offset_mv)
let offset_low_mv = offset_mv[0]
let offset_high_mv = offset_mv[points - 1]
let offset_mid_mv = offset_mv[(points - 1) / 2]
let offset_span_mv = vecmax(offset_mv) - vecmin(offset_mv)
let bend_mv = offset_mid_mv - (offset_low_mv + offset_high_mv) / 2
echo "offset_low_mv = $&offset_low_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_span_mv = $&offset_span_mv"
echo "bend_mv = $&bend_mv"

* ============================================================================
* Operating point check
* ============================================================================
op
let idle_follow_mv = 1000 * (v(OUT) - v(INP))
if abs(idle_follow_mv) > 20
  echo "op_fault = 1"
end

* ============================================================================
* 40 mV step and supply current
* ============================================================================
tran 5n 22u
let error_mv = 1000 * abs(v(OUT) - v(INP))
meas tran settle_fall_end when error_mv = 0.4 cross = last from = 2u to = 11.9u
meas tran settle_rise_end when error_mv = 0.4 cross = last from = 12u to = 22u
let settle_fall_us = 1e6 * (settle_fall_end - 2u)
let settle_rise_us = 1e6 * (settle_rise_end - 12u)
echo "settle_fall_us = $&settle_fall_us"
echo "settle_rise_us = $&settle_rise_us"
meas tran supply_current avg i(VDD) from = 10u to = 11.9u
let idd_ua = -1e6 * supply_current
echo "idd_ua = $&idd_ua"
.endc
.end
