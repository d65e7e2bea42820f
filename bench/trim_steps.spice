* TRIM CODE STEPS
* code until t_b, code_b until t_c, then code_c, as the calibration logic steps it
.func bit(c, k) {floor(c/2**k)-2*floor(c/2**(k+1))}
vtrim4s trim4s 0 pwl(0 {vdd*bit(code,4)} {t_b} {vdd*bit(code,4)} {t_b+100p} {vdd*bit(code_b,4)} {t_c} {vdd*bit(code_b,4)} {t_c+100p} {vdd*bit(code_c,4)})
rtrim4 trim4s trim4 1k
vtrim3s trim3s 0 pwl(0 {vdd*bit(code,3)} {t_b} {vdd*bit(code,3)} {t_b+100p} {vdd*bit(code_b,3)} {t_c} {vdd*bit(code_b,3)} {t_c+100p} {vdd*bit(code_c,3)})
rtrim3 trim3s trim3 1k
vtrim2s trim2s 0 pwl(0 {vdd*bit(code,2)} {t_b} {vdd*bit(code,2)} {t_b+100p} {vdd*bit(code_b,2)} {t_c} {vdd*bit(code_b,2)} {t_c+100p} {vdd*bit(code_c,2)})
rtrim2 trim2s trim2 1k
vtrim1s trim1s 0 pwl(0 {vdd*bit(code,1)} {t_b} {vdd*bit(code,1)} {t_b+100p} {vdd*bit(code_b,1)} {t_c} {vdd*bit(code_b,1)} {t_c+100p} {vdd*bit(code_c,1)})
rtrim1 trim1s trim1 1k
vtrim0s trim0s 0 pwl(0 {vdd*bit(code,0)} {t_b} {vdd*bit(code,0)} {t_b+100p} {vdd*bit(code_b,0)} {t_c} {vdd*bit(code_b,0)} {t_c+100p} {vdd*bit(code_c,0)})
rtrim0 trim0s trim0 1k
