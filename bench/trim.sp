MAKVIC channel on the 0.8 V calibration reference, trim code stepped from 16 to 31 and 0
.include circuit/vic.spice
.include circuit/channel.spice
.include bench/fixture.spice
.include bench/enable_high.spice
.include bench/trim_steps.spice
* cal selects the reference, and the measured inputs sit at full scale behind the mux.
.param vd=0.9 vcm=0.6 cal=1
.param code=16 code_b=31 code_c=0 t_b=1.5u t_c=3.2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each code needs four settled periods over 0.5 us after its step, 1.1 us at code 0
save v(fout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 1n 4.3u
wrdata fout_steps.dat v(fout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
