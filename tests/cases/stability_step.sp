* closed-loop step for tests/test_stability.py, appended to the sources of benches/pga/stability.sp: a small current step into xp at code 000
Istep 0 xdut.xp pulse(0 {istep} 15n 1p 1p 1)
.param istep = 0.1u

.control
save xdut.sp
tran 2p 35n 0 2p
set wr_singlescale
set wr_vecnames
wrdata step.txt v(xdut.sp)
.endc

.end
