MAKVIC channel at 0.05 V differential, mid-code
.include circuit/vic.spice
.include circuit/channel.spice
.include bench/fixture.spice
.include bench/trim_code.spice
.param vd=0.05 vcm=0.6 code=16 cal=0 ten=10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout)
* 2 us of settling, two skipped periods and three counted at 0.43 MHz, the slowest seed
tran 1n 16u
wrdata fout_0.05.dat v(fout)
.endc
.end
