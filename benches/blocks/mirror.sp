* mirror.sp  output mirror copy error from 0.1 nA to 1 uA
*-----------------------------------------------------------------------
vdd  vdd 0 {vdd}
iin  vdd in 1n
ibn  vdd vbn 25n
vout out_m out 0
xload out_m out_m vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror in out vbn 0 mirror

.control
set num_threads=1
compose levels values 0.1n 0.33n 1n 3.3n 10n 33n 100n 250n 330n 1u
let k = 0
let worst = 0
while k < length(levels)
  alter iin dc = levels[k]
  op
  let err = 100*(i(vout)/levels[k] - 1)
  if abs(err) > worst
    let worst = abs(err)
  end
  let y = v(in)
  let vb = v(vbn)
  echo "level $&k err $&err y $&y vbn $&vb"
  let k = k + 1
end
echo "copy_err_pct = $&worst"
.endc
.end
