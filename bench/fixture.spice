* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vvrefs vrefs 0 0.5
rref vrefs vref 1k
vvcalps vcalps 0 1.0
rcalp vcalps vcalp 1k
vvcalns vcalns 0 0.2
rcaln vcalns vcaln 1k

* INPUTS
* A divided supply drives each input through 10 kOhm.
vvinps vinps 0 {vcm+vd/2}
rinp vinps vinp 10k
vvinns vinns 0 {vcm-vd/2}
rinn vinns vinn 10k

* CONTROLS
vcals cals 0 {vdd*cal}
rcal cals cal 1k

* CHANNEL
xdut vinp vinn vcalp vcaln vref cal en trim0 trim1 trim2 trim3 trim4 fout vdd 0 channel

* OUTPUT LOAD
xcounter q qn 0 fout vdd vdd 0 sg13g2_dfrbp_1
xwire fout 0 cparasitic c=30f
