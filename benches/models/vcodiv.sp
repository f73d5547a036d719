* behavioural oscillator and divider for the settling run, bench only
* phase is integrated as the deviation from n times the reference, in
* feedback cycles, so the integrator stays near zero and reltol holds
* the edge times to well under a picosecond; it is held at zero in the
* operating point
.subckt vcodiv vctrl fb vdd vss fnom=4e9 ndiv=16 v0=0.27 f0=4e9 k1=-3e9 k2=0 phase0=0 delay=0 edge=15p
Bphase vss phase I={time > 0 ? (f0 + k1*(v(vctrl, vss) - v0) + k2*(v(vctrl, vss) - v0)**2 - fnom)/ndiv : 0}
Cphase phase vss 1
Rphase phase vss 1e15
* square wave at the feedback rate, rising where the total phase is whole
Bfb fb vss V={v(vdd, vss)*0.5*(1 + tanh(1/(3.1416*edge*fnom/ndiv)*sin(6.2832*((time - delay)*fnom/ndiv + v(phase, vss) + phase0))))}
.ends vcodiv
