MAKVIC channel at 0.1 and 0.9 V differential, mid-code
.include circuit/vic.spice
.include circuit/channel.spice
.include bench/fixture.spice
.include bench/enable_high.spice
.include bench/trim_code.spice
.param vd=0.1 vcm=0.6 code=16 cal=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout)
foreach input 0.1 0.9
  alterparam vd = $input
  reset
  * the first trip within 0.3 us, then five periods at the lowest sensitivity of the mid-code row, and 1.2 us at least
  let period = 1/(7.5e6*$input)
  let stop = 0.3e-6 + 5*period
  if stop < 1.2e-6
    let stop = 1.2e-6
  end
  tran 1n $&stop
  wrdata fout_{$input}.dat v(fout)
end
.endc
.end
