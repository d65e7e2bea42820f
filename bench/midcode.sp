MAKVIC channel at 0.1 and 0.9 V differential, mid-code
.include circuit/vic.spice
.include circuit/channel.spice
.include bench/fixture.spice
.include bench/trim_code.spice
.param vd=0.1 vcm=0.6 code=16 cal=0 ten=10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout)
foreach input 0.1 0.9
  alterparam vd = $input
  reset
  let stop = 2e-6 + 8/(1e7*$input)
  tran 1n $&stop
  wrdata fout_{$input}.dat v(fout)
end
.endc
.end
