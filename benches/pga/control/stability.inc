* loop probe, series voltage from xp to the follower gate and shunt current into xp
Vprobe xdut.xp_break xdut.xp dc 0 ac 0
Iprobe 0 xdut.xp dc 0 ac 0

* codes 000, 001, 011 and 111 in turn, a voltage run and a current run each
.control
save xdut.xp xdut.xp_break vprobe#branch
set g0 = ( 0 1 1 1 )
set g1 = ( 0 0 1 1 )
set g2 = ( 0 0 0 1 )
set wr_singlescale
set wr_vecnames
foreach code 1 2 3 4
  alter eg0 gain = $g0[$code]
  alter eg1 gain = $g1[$code]
  alter eg2 gain = $g2[$code]
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 50 1k 10g
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 50 1k 10g
  let return_re = real({$voltage_run}.v(xdut.xp))
  let return_im = imag({$voltage_run}.v(xdut.xp))
  let forward_re = real({$voltage_run}.v(xdut.xp_break))
  let forward_im = imag({$voltage_run}.v(xdut.xp_break))
  let probe_re = real(i(vprobe))
  let probe_im = imag(i(vprobe))
  wrdata stability_{$code}.txt return_re return_im forward_re forward_im probe_re probe_im
  echo "loop record stability_{$code}.txt"
end
.endc
