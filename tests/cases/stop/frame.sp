* Deck frame of the stopped-transient tests (crates/characterise/tests/stopped.rs).
* From 2 ns on, while v(t) is high, the behavioural source B1 has no solution: it drives
* x to 0 when m is above 0.25 V and to 1 V when it is below, and m is x halved. ngspice
* then stops the transient with "Timestep too small". Each point sets t from its own
* largest step (point.sp), so that a stop follows the step as it does on the pad.
V1 a 0 pwl(0 0 2n 0 2.1n 1)
Vt t 0 0
B1 x 0 V = (v(a)*v(t) > 0.5) ? ((v(m) > 0.25) ? 0 : 1) : v(a)
R1 x m 1k
R2 m 0 1k
.option method=gear klu seed=1
.control
set num_threads=1
{points}
.endc
.end
