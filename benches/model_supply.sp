envelope model of the front end: settled supply against amplitude, on the logic load

.include model.spice
.param rlogic=45k alow=1.5 ahigh=6.5 astep=0.05
.csparam alow={alow}
.csparam ahigh={ahigh}
.csparam astep={astep}

vamplitude amp 0 dc 4.5
nfrontend amp vdd 0 fitted
rlogic vdd 0 {rlogic}

.control
pre_osdi frontend.osdi
save v(vdd)
dc vamplitude $&alow $&ahigh $&astep
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata supply.dat supply
.endc
.end
