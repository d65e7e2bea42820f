* ENABLE STEP
vens ens 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
ren ens en 1k
