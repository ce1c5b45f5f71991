* Lumped inductor with Q of 10 at 10 GHz

* Series metal resistance of 0.3 ohm per nH, and a parallel loss chosen so
* that Q = Im(Z)/Re(Z) is exactly 10 at f0. With X0 = 2 pi f0 L:
*   Y = 1/(Rs + jX0) + 1/Rp,  Q = X0 / (Rs + (Rs^2 + X0^2)/Rp)
*   Rp = (Rs^2 + X0^2) / (X0/Q - Rs)
* The DC path keeps only Rs, as drawn metal would.
.subckt ind a b l=1n
.param q0=10 f0=10g
.param rs={0.3*l/1n}
.param x0={2*3.141592653589793*f0*l}
.param rp={(rs*rs + x0*x0)/(x0/q0 - rs)}
L1 a m {l}
R1 m b {rs}
R2 a b {rp}
.ends ind
