# ------------------------------------------------------------------
# sweep.tcl  ngspice loop over input patterns, one op each
# ------------------------------------------------------------------
# levels holds the four channels' currents, one list a channel; each
# operating point is echoed to file as "tag in1..in4 out1..out4".
proc sweep {levels tag file {rssi 0}} {
    set text ""
    foreach channel {1 2 3 4} {
        append text "compose $tag$channel values [dict get $levels $channel]\n"
    }
    set probe [expr {$rssi ? { $&v(rssi)} : {}}]
    append text [string map [list @TAG@ $tag @FILE@ $file @RSSI@ $probe] {
let k = 0
while k < length(@TAG@1)
  alter idet1 dc = @TAG@1[k]
  alter idet2 dc = @TAG@2[k]
  alter idet3 dc = @TAG@3[k]
  alter idet4 dc = @TAG@4[k]
  op
  let now1 = @TAG@1[k]
  let now2 = @TAG@2[k]
  let now3 = @TAG@3[k]
  let now4 = @TAG@4[k]
  echo "@TAG@ $&now1 $&now2 $&now3 $&now4 $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)@RSSI@" >> @FILE@
  destroy
  let k = k + 1
end
}]
    return $text
}
