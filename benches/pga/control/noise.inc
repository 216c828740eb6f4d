* pga noise bench: control text; ngspice skips the first line of an include when it looks for .control
.control
noise v(outp, outn) vdiff lin 1 10meg 10meg
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
.endc
