MAKVIC channel start-up from enable at 0.05, 0.5 and 0.9 V differential
.include circuit/vic.spice
.include circuit/channel.spice
.include bench/fixture.spice
.include bench/enable_step.spice
.include bench/trim_code.spice
.param vd=0.05 vcm=0.6 code=16 cal=0 ten=100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(en)
foreach input 0.05 0.5 0.9
  alterparam vd = $input
  reset
  let stop = 2.1e-6 + 7/(1e7*$input)
  * the last periods are the settled reference, and the converter takes about 5 us at ss_cold and 0.9 V
  if stop < 6e-6
    let stop = 6e-6
  end
  tran 1n $&stop
  wrdata fout_{$input}.dat v(fout) v(en)
end
.endc
.end
