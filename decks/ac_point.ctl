* Well capacitance from the AC admittance, C = Im(Y) / (2 pi f)
alter @vnw[pwl] = [ 0 {fbb_n} 1 {fbb_n} ]
alter @vpw[pwl] = [ 0 {fbb_p} 1 {fbb_p} ]
alter @{source}[acmag] = 1
ac lin 1 {frequency} {frequency}
let c_ac = -imag(i({source})) / (2 * pi * {frequency})
echo "@ac {state} {well} {fbb_n} {fbb_p}"
print c_ac
alter @{source}[acmag] = 0
destroy all
