MAKVIC channel at 0.05 V differential, mid-code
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
save v(fout)
* six whole periods at 0.43 MHz, the slowest seed
tran 1n 16u
wrdata fout_0.05.dat v(fout)
.endc
.end
