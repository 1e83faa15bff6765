* Transistor-level island {island}: {loads} kit cells on both well nets
{models}
.option {options}
.temp {temp}

{cells}

vpwr {supply} 0 dc {vdd}
{generators}

{wires}

{instances}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{steps}
.endc
.end
