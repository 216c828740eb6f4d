* pga ac bench: control text; ngspice skips the first line of an include when it looks for .control
.control
save outp outn
set g0 = ( 0 1 1 1 )
set g1 = ( 0 0 1 1 )
set g2 = ( 0 0 0 1 )
foreach code 1 2 3 4
  alter eg0 gain = $g0[$code]
  alter eg1 gain = $g1[$code]
  alter eg2 gain = $g2[$code]
  ac dec 50 1k 10g
  let gain_db = db(v(outp) - v(outn))
  meas ac gain_low find gain_db at=1k
  echo "gain_db = $&gain_low"
  * the signed gain: the real part at 1 kHz, where the phase is that of the sense alone; the block inverts
  let gain_real = real(v(outp) - v(outn))
  meas ac gain_signed find gain_real at=1k
  echo "gain_re = $&gain_signed"
  let corner_db = gain_low - 3
  meas ac bw when gain_db = $&corner_db fall=1
  let bw_mhz = bw / 1e6
  echo "bw_mhz = $&bw_mhz"
  if $code > 1
    let step_db = gain_low - $previous
    echo "step_db = $&step_db"
  end
  set previous = $&gain_low
  alter @vdiff[acmag] = 0
  alter @iout[acmag] = 1
  ac lin 1 1k 1k
  let rout_kohm = mag(v(outp) - v(outn)) / 2e3
  echo "rout_kohm = $&rout_kohm"
  alter @vdiff[acmag] = 1
  alter @iout[acmag] = 0
end
.endc
