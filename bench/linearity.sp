MAKVIC channel at eight inputs from 0.05 to 0.9 V differential, mid-code
.include circuit/vic.spice
.include circuit/channel.spice
.include bench/fixture.spice
.include bench/enable_high.spice
.include bench/trim_code.spice
.param vd=0.05 vcm=0.6 code=16 cal=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(xdut.ramp) v(xdut.xintegrator.n4)
foreach input 0.05 0.1 0.2 0.35 0.5 0.65 0.8 0.9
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
let ramp = v(xdut.ramp)
let drain4 = v(xdut.xintegrator.n4)
wrdata ramp_0.9.dat ramp drain4
.endc
.end
