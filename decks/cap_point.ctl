* Well capacitance by charge difference over an up and a down ramp of the same window
alter @{source}[pwl] = [ 0 {low} {t_start} {low} {t_top} {high} {t_end} {low} ]
alter @{held}[pwl] = [ 0 {fbb_held} 1 {fbb_held} ]
tran {step} {t_end} 0 {step}
meas tran q_up integ i({source}) from={t_start} to={t_top}
meas tran q_down integ i({source}) from={t_top} to={t_end}
echo "@cap {state} {well} {fbb_n} {fbb_p}"
print q_up q_down
destroy all
