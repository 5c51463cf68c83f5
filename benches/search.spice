* meldflash threshold search of six channels at once

* Each pass starts from a supply ramp, so no latch starts from an operating point, and
* reads the first conversion. Eight halvings of the 80 mV window leave a 0.31 mV bracket.
.control
let ideal = vector(6)
compose ideal values (-0.375) (-0.225) (-0.075) 0.075 0.225 0.375
let lo = ideal - 0.040
let hi = ideal + 0.040
let mid = ideal
let x = 0
let seen_low = vector(6) * 0
let seen_high = vector(6) * 0
let pass = 0
while pass < 8
  let const.mid = (const.lo + const.hi) / 2

  * set each channel's input to the middle of its bracket
  foreach channel 0 1 2 3 4 5
    let const.x = 0.9 + const.mid[$channel] / 2
    alter @v.xin{$channel}.vp[pwl] = [ 0 0 100n $&const.x ]
    let const.x = 0.9 - const.mid[$channel] / 2
    alter @v.xin{$channel}.vn[pwl] = [ 0 0 100n $&const.x ]
  end

  * convert and read every d before clk rises again
  tran 10n 252n
  meas tran level0 find v(d0) at=249n
  meas tran level1 find v(d1) at=249n
  meas tran level2 find v(d2) at=249n
  meas tran level3 find v(d3) at=249n
  meas tran level4 find v(d4) at=249n
  meas tran level5 find v(d5) at=249n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  compose levels values level0 level1 level2 level3 level4 level5
  let decision = levels gt half

  * keep the half of each bracket that holds the threshold
  let const.hi = decision * const.mid + (1 - decision) * const.hi
  let const.lo = (1 - decision) * const.mid + decision * const.lo
  let const.seen_high = const.seen_high + decision
  let const.seen_low = const.seen_low + 1 - decision
  destroy
  let const.pass = const.pass + 1
end
setplot const
.endc
