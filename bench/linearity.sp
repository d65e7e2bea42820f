MAKVIC channel at eight inputs from 0.05 to 0.9 V differential, mid-code
.include circuit/vic.spice
.include circuit/channel.spice
.include bench/fixture.spice
.include bench/trim_code.spice
.param vd=0.05 vcm=0.6 code=16 cal=0 ten=10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(xdut.ramp) v(xdut.xintegrator.n4)
foreach input 0.05 0.1 0.2 0.35 0.5 0.65 0.8 0.9
  alterparam vd = $input
  reset
  let stop = 2e-6 + 8/(1e7*$input)
  tran 1n $&stop
  wrdata fout_{$input}.dat v(fout)
end
let ramp = v(xdut.ramp)
let drain4 = v(xdut.xintegrator.n4)
wrdata ramp_0.9.dat ramp drain4
.endc
.end
