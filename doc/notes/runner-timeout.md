# dc points timed out inside the full sign-off run

In the first complete sign-off run every dc point at every corner was ended by
the runner's own limit of 25 minutes a point, although one point takes about
8.5 minutes of one core at tt. Sign-off counts a command bench as one core
and ran the dc, residue, transfer and dc30 benches of all corners at once,
about 27 ngspice runs on eight cores, so each point took about three times as
long.

Fix: the runner allows 85 minutes a point, inside sign-off's own limit for the
bench (30 minutes times patience 3), and runs at most four points of a bench
at once.
