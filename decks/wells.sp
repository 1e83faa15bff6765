* Well loads of {cell} at {temp} C
{models}
.include "{netlist}"
.include "{fragment}"
.option gmin=1e-15 abstol=1e-15 reltol=1e-5
.control
set numdgt=12
option temp={temp}
{steps}
.endc
.end
