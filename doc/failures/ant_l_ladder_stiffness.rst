Stiff section in the coil's ladder
==================================

The first sign-off run with the EM-derived coil failed one of the twenty
detector samples at tt (sample 7): "Timestep too small ... trouble with
node ant" at 71 us of the 160 us ramp, where nothing switches and the
steps are about 0.5 us long. The fit had put the ladder's second section
at the 30 GHz bound of its corner frequency, 96 pH beside 18 ohm, a time
constant of 5 ps at the antenna pin, which the coil now ties to VSS. With
steps of half a microsecond that section's companion conductance is
several thousand siemens beside nodes of picosiemens, and the solver lost
its step at ant. Any small change to the coil (removing its winding
capacitance, its oxide branch, or either inner inductance) let the same
sample finish, so the run was on a numerical edge.

The fit now holds each section's corner at 15 GHz at most, so its shortest
time constant is 10.6 ps. In the band the fit moves by under 0.03% in L
and Q, and at 8 GHz its L error grows from 2.7% to 3.7%. All twenty
detector samples at tt then finish (86.3 to 88.8%,
``signoff sim signoff/wanswitch.toml detector --corner tt -j 4``).
