* Island at {temp} C and {fbb} V FBB: step response, then the operating point at the final bias
option temp={temp}
alter @{n_source}[dc] = {n_final}
alter @{n_source}[pwl] = [ 0 {n_start} {rise} {n_final} ]
alter @{p_source}[dc] = {p_final}
alter @{p_source}[pwl] = [ 0 {p_start} {rise} {p_final} ]
tran {step} {tstop} 0 {step}
wrdata {data_file} {currents} {vectors}
op
wrdata {operating_file} {currents} {vectors}
destroy all
