MAKVIC channel at 0.5 V differential, mid-code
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
tran 1n 1.5u
wrdata fout_0.5.dat v(fout)
.endc
.end
