MAKVIC channel at 0.5 V differential for V_CM 0.45, 0.6 and 0.75 V, mid-code
.include circuit/vic.spice
.include circuit/channel.spice
.include bench/fixture.spice
.include bench/enable_high.spice
.include bench/trim_code.spice
.param vd=0.5 vcm=0.6 code=16 cal=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout)
foreach common 0.45 0.6 0.75
  alterparam vcm = $common
  reset
  tran 1n 1.5u
  wrdata fout_{$common}.dat v(fout)
end
.endc
.end
