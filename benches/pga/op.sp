pga op: supply current of every code enabled, and with pd asserted

* The supply current is what Vdd delivers, the 10 uA reference included.
* With pd asserted the reference is off, as the chip's reference would be.
.param vcm = 1.7
.param iref = 10u
.param cload = 150f

* supply, input and reference
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vdiff drive 0 0
Einp inp cm drive 0 0.5
Einn inn cm drive 0 -0.5
Epd pd 0 vdd 0 0
Iref vdd ibias {iref}
Gref ibias vdd pd 0 {iref / vdd}

* gain code, each pin at vdd or 0
Eg0 g0 0 vdd 0 0
Eg1 g1 0 vdd 0 0
Eg2 g2 0 vdd 0 0

Xdut vdd 0 inp inn outp outn g0 g1 g2 pd ibias pga
Coutp outp 0 {cload}
Coutn outn 0 {cload}

.control
set g0 = ( 0 1 1 1 )
set g1 = ( 0 0 1 1 )
set g2 = ( 0 0 0 1 )
foreach code 1 2 3 4
  alter eg0 gain = $g0[$code]
  alter eg1 gain = $g1[$code]
  alter eg2 gain = $g2[$code]
  alter epd gain = 0
  op
  let idd_ua = -i(vdd) * 1e6
  echo "idd_ua = $&idd_ua"
  alter epd gain = 1
  op
  let ipd_na = -i(vdd) * 1e9
  echo "ipd_na = $&ipd_na"
end
.endc

.end
