* Well capacitance over frequency from the AC admittance, C(f) = Im(Y) / (2 pi f)
alter @vnw[pwl] = [ 0 {fbb_n} 1 {fbb_n} ]
alter @vpw[pwl] = [ 0 {fbb_p} 1 {fbb_p} ]
alter @{source}[acmag] = 1
ac dec {per_decade} {start} {stop}
let c_sweep = real(-imag(i({source})) / (2 * pi * real(frequency)))
echo "@sweep {state} {well} {fbb_n} {fbb_p}"
print c_sweep
alter @{source}[acmag] = 0
destroy all
