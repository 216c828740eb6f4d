operating point that starts with gmin stepping, for the fallback search

* noopiter skips the plain Newton iteration, so ngspice prints its gmin note.
.option noopiter
Vdd vdd 0 3.3
R1 vdd mid 1k
D1 mid 0 diode
.model diode d is=1e-14
.control
op
print v(mid)
.endc

.end
