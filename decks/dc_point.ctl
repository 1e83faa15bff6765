* DC well current at one bias point
alter @vnw[pwl] = [ 0 {fbb_n} 1 {fbb_n} ]
alter @vpw[pwl] = [ 0 {fbb_p} 1 {fbb_p} ]
op
* pin currents in SPICE's terminal convention, positive into the cell
let i_vpb = i(vnw)
let i_vnb = -i(vpw)
{probes}
echo "@dc {state} {fbb_n} {fbb_p}"
print i_vpb i_vnb{probe_names}
destroy all
