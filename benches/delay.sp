* meldflash decision time, 1 mV beyond each threshold
.include ../circuits/flash_clockgen.spice
.include ../circuits/flash_bootstrap.spice
.include ../circuits/flash_channels.spice
.include channels_fixture.spice
.include guard.spice
.include search.spice

* Each timed conversion, at 300 ns, follows one at the opposite full scale, so every d must
* move. The post reads both runs, times each d from the falling clk edge, and takes the
* reference and input-pin currents of the full-scale conversion at 200 ns.
.control
let found = (lo + hi) / 2
let overdrive = vector(2)
compose overdrive values 0.001 (-0.001)
let full_scale = vector(2)
compose full_scale values (-0.6) 0.6
let run = 0
while run < 2
  let level = const.found + const.overdrive[const.run]
  let start = const.full_scale[const.run]
  foreach channel 0 1 2 3 4 5
    let x = 0.9 + level[$channel] / 2
    alter @v.xin{$channel}.vp[pwl] = [ 0 0 100n $&x ]
    let x = 0.9 - level[$channel] / 2
    alter @v.xin{$channel}.vn[pwl] = [ 0 0 100n $&x ]
    let x = (start - level[$channel]) / 2
    alter @v.xin{$channel}.vstepp[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
    let x = (level[$channel] - start) / 2
    alter @v.xin{$channel}.vstepn[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  end
  tran 10n 352n
  if run eq 0
    write delay_rise.raw v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vrefp) i(vrefn) i(v.xin0.vmeterp) i(v.xin0.vmetern) i(v.xin1.vmeterp) i(v.xin1.vmetern) i(v.xin2.vmeterp) i(v.xin2.vmetern) i(v.xin3.vmeterp) i(v.xin3.vmetern) i(v.xin4.vmeterp) i(v.xin4.vmetern) i(v.xin5.vmeterp) i(v.xin5.vmetern)
  else
    write delay_fall.raw v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vrefp) i(vrefn) i(v.xin0.vmeterp) i(v.xin0.vmetern) i(v.xin1.vmeterp) i(v.xin1.vmetern) i(v.xin2.vmeterp) i(v.xin2.vmetern) i(v.xin3.vmeterp) i(v.xin3.vmetern) i(v.xin4.vmeterp) i(v.xin4.vmetern) i(v.xin5.vmeterp) i(v.xin5.vmetern)
  end
  setplot const
  let const.run = const.run + 1
end
.endc
.end
