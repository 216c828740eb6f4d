* pga thd bench: control text; ngspice skips the first line of an include when it looks for .control
.control
save outp outn
set g0 = ( 0 1 1 1 )
set g1 = ( 0 0 1 1 )
set g2 = ( 0 0 0 1 )
set wr_singlescale
set wr_vecnames
let period = 1 / fsig
let tstep = period / points
let tstart = periods_settle * period
let tstop = (periods_settle + periods_fft) * period
set cases = ( plain offset )
set shifts = ( 0 $&offset )
foreach index 1 2
  set case = $cases[$index]
  foreach code 1 2 3 4
    alter eg0 gain = $g0[$code]
    alter eg1 gain = $g1[$code]
    alter eg2 gain = $g2[$code]
    alter vdiff dc = $shifts[$index]
    ac lin 1 $&fsig $&fsig
    let gain = mag(v(outp) - v(outn))
    let amplitude = vout_peak / gain
    set amplitude = $&amplitude
    alter @vdiff[sin] = [ $shifts[$index] $amplitude $&fsig ]
    tran $&tstep $&tstop $&tstart $&tstep
    linearize
    wrdata thd_{$case}_{$code}.txt v(outp) v(outn)
    echo "fft thd_{$case}_{$code}.txt frequency $&fsig periods $&periods_fft points $&points input $amplitude"
  end
end
.endc
