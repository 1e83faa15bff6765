* Node block of {cell}, {well}-well, state {state}, at {temp} C and {fbb} V FBB
* Mirrored coordinates: the well's own rail is ground and the well sits at its FBB.
.option gmin=1e-15 abstol={abstol} reltol=1e-5

* EKV channel, current into end a. ln(1 + e^y) loses its digits for small e^y, so the
* softplus takes its series there.
.func softplus(y) {y < -10 ? exp(y) - exp(2 * y) / 2 + exp(3 * y) / 3 : ln(1 + exp(y))}
.func ekv(x) {softplus(x / 2) * softplus(x / 2)}
.func pinch(g, vw, vth, gamma, phi, sigma, nsub, va, vb) {(g - vw - vth - gamma * (sqrt(max(phi - vw, {floor})) - sqrt(phi)) + sigma * abs(vb - va)) / nsub}
.func channel(is, vt, g, vth, gamma, phi, sigma, nsub, va, vb, vw) {is * (ekv((pinch(g, vw, vth, gamma, phi, sigma, nsub, va, vb) - va + vw) / vt) - ekv((pinch(g, vw, vth, gamma, phi, sigma, nsub, va, vb) - vb + vw) / vt))}

* GIDL of one device end, without its amplitude
.func gidl(x, y, bg, cg) {x > 0 && y > 0 ? x * exp(-bg / x) * y * y * y / (cg + y * y * y) : 0}

vwell well 0 dc {fbb} ac 1
{netlist}

.control
set numdgt=12
option temp={temp}
op
{steps}
.endc
.end
