MAKVIC channel power at 0.9 V differential, mid-code
.include circuit/vic.spice
.include circuit/channel.spice
.include bench/fixture.spice
.include bench/enable_high.spice
.include bench/trim_code.spice
.param vd=0.9 vcm=0.6 code=16 cal=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(vdd) i(vvdd) v(vrefs) i(vvrefs) v(vcalps) i(vvcalps) v(vcalns) i(vvcalns)
save v(vinps) i(vvinps) v(vinns) i(vvinns) v(ens) i(vens) v(cals) i(vcals)
save v(trim0s) i(vtrim0s) v(trim1s) i(vtrim1s) v(trim2s) i(vtrim2s) v(trim3s) i(vtrim3s) v(trim4s) i(vtrim4s)
tran 1n 1.5u
wrdata power.dat v(fout) v(vdd) i(vvdd) v(vrefs) i(vvrefs) v(vcalps) i(vvcalps) v(vcalns) i(vvcalns) v(vinps) i(vvinps) v(vinns) i(vvinns) v(ens) i(vens) v(cals) i(vcals) v(trim0s) i(vtrim0s) v(trim1s) i(vtrim1s) v(trim2s) i(vtrim2s) v(trim3s) i(vtrim3s) v(trim4s) i(vtrim4s)
.endc
.end
