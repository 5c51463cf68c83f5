* meldflash decision time, 1 mV beyond each threshold
.include ../circuits/flash_clockgen.spice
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
  let x = 0.9 + level[0] / 2
  alter @v.xin0.vp[pwl] = [ 0 0 100n $&x ]
  let x = 0.9 - level[0] / 2
  alter @v.xin0.vn[pwl] = [ 0 0 100n $&x ]
  let x = (start - level[0]) / 2
  alter @v.xin0.vstepp[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = (level[0] - start) / 2
  alter @v.xin0.vstepn[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = 0.9 + level[1] / 2
  alter @v.xin1.vp[pwl] = [ 0 0 100n $&x ]
  let x = 0.9 - level[1] / 2
  alter @v.xin1.vn[pwl] = [ 0 0 100n $&x ]
  let x = (start - level[1]) / 2
  alter @v.xin1.vstepp[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = (level[1] - start) / 2
  alter @v.xin1.vstepn[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = 0.9 + level[2] / 2
  alter @v.xin2.vp[pwl] = [ 0 0 100n $&x ]
  let x = 0.9 - level[2] / 2
  alter @v.xin2.vn[pwl] = [ 0 0 100n $&x ]
  let x = (start - level[2]) / 2
  alter @v.xin2.vstepp[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = (level[2] - start) / 2
  alter @v.xin2.vstepn[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = 0.9 + level[3] / 2
  alter @v.xin3.vp[pwl] = [ 0 0 100n $&x ]
  let x = 0.9 - level[3] / 2
  alter @v.xin3.vn[pwl] = [ 0 0 100n $&x ]
  let x = (start - level[3]) / 2
  alter @v.xin3.vstepp[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = (level[3] - start) / 2
  alter @v.xin3.vstepn[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = 0.9 + level[4] / 2
  alter @v.xin4.vp[pwl] = [ 0 0 100n $&x ]
  let x = 0.9 - level[4] / 2
  alter @v.xin4.vn[pwl] = [ 0 0 100n $&x ]
  let x = (start - level[4]) / 2
  alter @v.xin4.vstepp[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = (level[4] - start) / 2
  alter @v.xin4.vstepn[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = 0.9 + level[5] / 2
  alter @v.xin5.vp[pwl] = [ 0 0 100n $&x ]
  let x = 0.9 - level[5] / 2
  alter @v.xin5.vn[pwl] = [ 0 0 100n $&x ]
  let x = (start - level[5]) / 2
  alter @v.xin5.vstepp[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
  let x = (level[5] - start) / 2
  alter @v.xin5.vstepn[pwl] = [ 0 0 100n $&x 255n $&x 256n 0 ]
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
