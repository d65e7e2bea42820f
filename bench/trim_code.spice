* TRIM CODE
vtrim4s trim4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
rtrim4 trim4s trim4 1k
vtrim3s trim3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
rtrim3 trim3s trim3 1k
vtrim2s trim2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
rtrim2 trim2s trim2 1k
vtrim1s trim1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1s trim1 1k
vtrim0s trim0s 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0s trim0 1k
