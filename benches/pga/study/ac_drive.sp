pga ac_drive: gain step and bandwidth of every code with g0 to g2 driven from vlogic instead of vdd

* The differential source drives inp and inn symmetrically about vcm. The
* low-frequency gain is read at 1 kHz, where the block is flat.
.param vcm = 1.65
.param iref = 10u
.param cload = 150f
.param vlogic = 3.0
.param enabled = 1

* From zero volts, plain Newton iteration fails on these PSP devices (even on
* a lone diode fed 10 uA) and ngspice falls back to gmin stepping. The main nets
* therefore start from the hand sizing's estimates at tt.
.include $ROOT/benches/pga/nodeset_xdut.inc

* supply, input and reference
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vdiff drive 0 dc 0 ac 1
Einp inp cm drive 0 0.5
Einn inn cm drive 0 -0.5
Epd pd 0 vdd 0 0
Iref vdd ibias {iref}
Gref ibias vdd pd 0 {iref / vdd}

* gain code, each pin at vlogic or 0, below vdd where vdd is 3.6 V
Vlogic logic 0 {vlogic}
Eg0 g0 0 logic 0 0
Eg1 g1 0 logic 0 0
Eg2 g2 0 logic 0 0

Xdut vdd 0 inp inn outp outn g0 g1 g2 pd ibias pga
Coutp outp 0 {cload}
Coutn outn 0 {cload}

* codes 000, 001, 011 and 111 in turn
.control
save outp outn vdd xdut.k0 xdut.k1 xdut.k2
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
  let corner_db = gain_low - 3
  meas ac bw when gain_db = $&corner_db fall=1
  let bw_mhz = bw / 1e6
  echo "bw_mhz = $&bw_mhz"
  if $code > 1
    let step_db = gain_low - $previous
    echo "step_db = $&step_db"
  end
  set previous = $&gain_low
end

* switch gates against vdd, code 111 still set
op
foreach gate k0 k1 k2
  let gate_drop_mv = (v(vdd) - v(xdut.$gate)) * 1000
  echo "gate_drop_mv = $&gate_drop_mv"
end
.endc

.end
