* pga op bench: control text; ngspice skips the first line of an include when it looks for .control
.control
set g0 = ( 0 1 1 1 )
set g1 = ( 0 0 1 1 )
set g2 = ( 0 0 0 1 )
foreach code 1 2 3 4
  alterparam code0 = $g0[$code]
  alterparam code1 = $g1[$code]
  alterparam code2 = $g2[$code]
  alterparam enabled = 1
  reset
  op
  let idd_ua = -i(vdd) * 1e6
  echo "idd_ua = $&idd_ua"
  let vocm_v = (v(outp) + v(outn)) / 2
  echo "vocm_v = $&vocm_v"
  let vod_mv = (v(outp) - v(outn)) * 1e3
  echo "vod_mv = $&vod_mv"
  let vbias_v = v(ibias)
  echo "vbias_v = $&vbias_v"
  alterparam enabled = 0
  reset
  op
  let ipd_na = -i(vdd) * 1e9
  echo "ipd_na = $&ipd_na"
end
.endc
