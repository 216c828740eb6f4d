pga wake: settling from the fall of pd, against the operating point with pd deasserted

* pd falls at time zero and the reference follows it. The transient starts
* from the powered-down operating point, and the final values come from an
* operating point with pd low (the dc value of Vpd). The post script finds the
* last time outside the bands and fails any code whose last tenth of the run
* is not inside them.
.param vcm = 1.7
.param vin_mv = 10
.param iref = 10u
.param cload = 150f
.param tfall = 1n
.csparam tstop = 3u
.csparam tmax = 1n

* supply, input and reference
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vdiff drive 0 {vin_mv / 1000}
Einp inp cm drive 0 0.5
Einn inn cm drive 0 -0.5
Vpd pd 0 dc 0 pwl(0 {vdd} {tfall} 0)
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
save outp outn
set g0 = ( 0 1 1 1 )
set g1 = ( 0 0 1 1 )
set g2 = ( 0 0 0 1 )
set wr_singlescale
set wr_vecnames
foreach code 1 2 3 4
  alter eg0 gain = $g0[$code]
  alter eg1 gain = $g1[$code]
  alter eg2 gain = $g2[$code]
  op
  let final_diff = v(outp) - v(outn)
  let final_cm = (v(outp) + v(outn)) / 2
  set final_diff = $&final_diff
  set final_cm = $&final_cm
  tran $&tmax $&tstop 0 $&tmax
  wrdata wake_{$code}.txt v(outp) v(outn)
  echo "settle wake_{$code}.txt final_diff $final_diff final_cm $final_cm"
end
.endc

.end
