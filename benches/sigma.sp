* meldflash threshold offsets, one mismatch sample
.include ../circuits/flash_clockgen.spice
.include ../circuits/flash_bootstrap.spice
.include ../circuits/flash_channels.spice
.include channels_fixture.spice
.include guard.spice
.include search.spice

* A threshold that the window never brackets is reported one step beyond the
* window's edge and counted in uncrossed, which fails its row.
.control
let crossed = (seen_low gt 0) and (seen_high gt 0)
let step = (hi - lo)
let found = (lo + hi) / 2
let outside = (seen_high eq 0) * (ideal + 0.040 + step) + (seen_low eq 0) * (ideal - 0.040 - step)
let offset = 1000 * (crossed * found + (1 - crossed) * outside - ideal)
let uncrossed = 6 - 6 * mean(crossed)
let x = offset[0]
echo "offset_m375_mv = $&x"
let x = offset[1]
echo "offset_m225_mv = $&x"
let x = offset[2]
echo "offset_m75_mv = $&x"
let x = offset[3]
echo "offset_p75_mv = $&x"
let x = offset[4]
echo "offset_p225_mv = $&x"
let x = offset[5]
echo "offset_p375_mv = $&x"
echo "uncrossed = $&uncrossed"
.endc
.end
