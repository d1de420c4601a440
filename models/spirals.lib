* models/spirals.lib: first lumped spiral models for the kit's inductor2 and inductor3 (hand-written, not generated).
* The kit ships no inductor model for ngspice; these stand until the generated per-geometry cards of step 2.
* Stated, not solved (no field solver here):
*  - total inductance from the current-sheet expression for an octagonal spiral,
*    L = mu0 n^2 davg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2), c1 1.07, c2 2.29, c3 0, c4 0.19,
*    from S. S. Mohan et al., "Simple accurate expressions for planar spiral inductances",
*    IEEE J. Solid-State Circuits 34(10), 1999, table II; d is the inner diameter, n = nr_r,
*    dout = d + 2 (n w + (n - 1) s), davg = (d + dout)/2, rho = (dout - d)/(dout + d);
*  - inductor3: two equal halves LA-LC and LC-LB with coupling k3 (stated 0.6), so that
*    L(LA-LB) = 2 Lh (1 + k3) equals the current-sheet total;
*  - series resistance from a stated Q of 12 at 24 GHz, constant over frequency;
*  - inter-winding capacitance LA-LB stated as eps0 epsr t l/(4 s) over the facing length.
* The spiral's capacitance to substrate (later to its shield) is not in these subcircuits (design
* review R10): benches add it beside the device (designs/lna24/xschem/spiral_sub.inc), and the own
* extraction will write it as top-level capacitors.
.subckt inductor3 LA LC LB B w=4e-6 s=2.1e-6 d=200e-6 nr_r=2 m=1
.param dout = {d + 2*(nr_r*w + (nr_r - 1)*s)}
.param davg = {(d + dout)/2}
.param rho = {(dout - d)/(dout + d)}
.param ltot = {4e-7*3.14159265*nr_r*nr_r*davg*1.07/2*(ln(2.29/rho) + 0.19*rho*rho)}
.param k3 = 0.6
.param lh = {ltot/(2*(1 + k3))}
.param rh = {2*3.14159265*24e9*lh/12}
.param cw = {8.854e-12*4.1*3e-6*(3.3137*davg*nr_r/2)/(4*s)}
L1 LA n1 {lh}
R1 n1 LC {rh}
L2 LC n2 {lh}
R2 n2 LB {rh}
K12 L1 L2 {k3}
CW LA LB {cw}
.ends inductor3
.subckt inductor2 LA LB B w=4e-6 s=2.1e-6 d=200e-6 nr_r=2 m=1
.param dout = {d + 2*(nr_r*w + (nr_r - 1)*s)}
.param davg = {(d + dout)/2}
.param rho = {(dout - d)/(dout + d)}
.param ltot = {4e-7*3.14159265*nr_r*nr_r*davg*1.07/2*(ln(2.29/rho) + 0.19*rho*rho)}
.param rt = {2*3.14159265*24e9*ltot/12}
.param cw = {8.854e-12*4.1*3e-6*(3.3137*davg*nr_r/2)/(4*s)}
L1 LA n1 {ltot}
R1 n1 LB {rt}
CW LA LB {cw}
.ends inductor2
