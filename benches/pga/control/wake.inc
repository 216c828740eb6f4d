* pga wake bench: control text; ngspice skips the first line of an include when it looks for .control
.control
save outp outn
set g0 = ( 0 1 1 1 )
set g1 = ( 0 0 1 1 )
set g2 = ( 0 0 0 1 )
set wr_singlescale
set wr_vecnames
foreach code 1 2 3 4
  alterparam code0 = $g0[$code]
  alterparam code1 = $g1[$code]
  alterparam code2 = $g2[$code]

  alterparam enabled = 1
  reset
  op
  let final_diff = v(outp) - v(outn)
  let final_cm = (v(outp) + v(outn)) / 2
  set final_diff = $&final_diff
  set final_cm = $&final_cm

  alterparam enabled = 0
  reset
  op
  let down_diff = v(outp) - v(outn)
  let down_cm = (v(outp) + v(outn)) / 2
  set down_diff = $&down_diff
  set down_cm = $&down_cm

  tran $&tmax $&tstop 0 $&tmax
  wrdata wake_{$code}.txt v(outp) v(outn)
  echo "settle wake_{$code}.txt final_diff $final_diff final_cm $final_cm down_diff $down_diff down_cm $down_cm"
end
.endc
