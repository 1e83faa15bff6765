* Node block of {cell}, {well}-well, state {state}, at {temp} C and {fbb} V FBB
* Mirrored coordinates: the well's own rail is ground and the well sits at its FBB.
.option gmin=1e-15 abstol={abstol} reltol=1e-5

{laws}

vwell well 0 dc {fbb} ac 1
{netlist}

.control
set numdgt=12
option temp={temp}
op
{steps}
.endc
.end
