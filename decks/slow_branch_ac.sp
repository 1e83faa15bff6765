* Slow branch of one {well}-well element at {temp} C, FBB {fbb} V
.option gmin=1e-15 abstol=1e-15 reltol=1e-5
vpwr vpwr 0 dc {vdd}
vwell well 0 dc {well_volts} ac 1

* branch conductance from the well to its own node
bslow well s i = ({g1} + {g2} * exp(({bias}) / {slope})) * (v(well) - v(s))

* Keep IS at 1e-40 so that the diode carries only its depletion charge.
dslow {anode} {cathode} dcharge
.model dcharge d (is=1e-40 n=1 cjo={cjo} vj={vj} m={m} fc={fc} tnom={temp})

.control
set numdgt=12
option temp={temp}
ac lin 1 {frequency} {frequency}
let c_ac = -imag(i(vwell)) / (2 * pi * {frequency})
echo "@slow {well} {fbb} {temp}"
print c_ac
.endc
.end
