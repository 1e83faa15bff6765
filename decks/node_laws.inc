* Channel and GIDL laws of the internal nodes, in the element's mirrored frame
* EKV channel, current into end a. ln(1 + e^y) loses its digits for small e^y, so the
* softplus takes its series there, and above y = 30 it takes y + e^-y, so that no exponential
* can overflow.
.func softplus(y) {y < -10 ? exp(y) - exp(2 * y) / 2 + exp(3 * y) / 3 : y > 30 ? y + exp(-y) : ln(1 + exp(y))}
.func ekv(x) {softplus(x / 2) * softplus(x / 2)}
.func pinch(g, vw, vth, gamma, phi, sigma, nsub, va, vb) {(g - vw - vth - gamma * (sqrt(max(phi - vw, {floor})) - sqrt(phi)) + sigma * abs(vb - va)) / nsub}
.func channel(is, vt, g, vth, gamma, phi, sigma, nsub, va, vb, vw) {is * (ekv((pinch(g, vw, vth, gamma, phi, sigma, nsub, va, vb) - va + vw) / vt) - ekv((pinch(g, vw, vth, gamma, phi, sigma, nsub, va, vb) - vb + vw) / vt))}

* GIDL of one device end, without its amplitude. The field term is zero where its exponent
* falls below -700, as in the device law, so that its derivative stays finite.
.func gidl(x, y, bg, cg) {x > bg / 700 && y > 0 ? x * exp(-bg / x) * y * y * y / (cg + y * y * y) : 0}
