* Stack path of one well element, n-well and p-well orientation, at {temp} C
* the node conducts about 3e-11 S at 25 C, so a gmin of 1e-15 would move it by microvolts
.option gmin=1e-21 abstol=1e-18 reltol=1e-9 vntol=1e-12
vpwr VPWR 0 1.8
vnw VPWR NW {fbb}
vpw PW 0 {fbb}
* n-well: feed from VPWR, drain to VGND, junction from the node to the n-well
bfeedn VPWR XN i = {IF} * exp(v(VPWR, NW) / ({NF} * {VT})) * (1 - exp(-v(VPWR, XN) / {VT}))
bdrainn XN 0 i = {ID} * exp((v(VPWR, NW) / {ND} - v(VPWR, XN) / {NU}) / {VT})
dn XN NW djunction
* p-well: feed to VGND, drain from VPWR, junction from the p-well to the node
bfeedp XP 0 i = {IF} * exp(v(PW) / ({NF} * {VT})) * (1 - exp(-v(XP) / {VT}))
bdrainp VPWR XP i = {ID} * exp((v(PW) / {ND} - v(XP) / {NU}) / {VT})
dp PW XP djunction
.model djunction d (is={ISJ} n={NJ} tnom={temp})
.control
set numdgt=12
option temp={temp}
op
let u_n = v(vpwr) - v(xn)
let u_p = v(xp)
let i_n = @dn[id]
let i_p = @dp[id]
echo "@stack {temp} {fbb}"
print u_n u_p i_n i_p
.endc
.end
