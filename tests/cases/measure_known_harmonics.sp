known harmonics: a cubic of a 10 MHz sine, for the FFT against ngspice fourier

* out = x + 0.01 x^2 + 0.004 x^3 with x = sin(wt), so the harmonics are
* 1.003, 0.005 and 0.001 of the first three.
.csparam fsig = 10meg
.csparam periods = 8
.csparam points = 256
Vin x 0 sin(0 1 10meg)
Bout out 0 v = v(x) + 0.01 * v(x) * v(x) + 0.004 * v(x) * v(x) * v(x)
Rout out 0 1k

.control
set wr_singlescale
set wr_vecnames
let period = 1 / fsig
let tstep = period / points
let tstop = periods * period
tran $&tstep $&tstop 0 $&tstep
fourier 10meg v(out)
linearize v(out)
wrdata known_harmonics.txt v(out)
.endc

.end
