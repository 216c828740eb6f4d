name: pga
description: 3-bit IF programmable gain amplifier, gm-boosted source-degenerated pair, 0 to 18 dB in 6 dB steps, 3.3 V devices of IHP SG13G2
PDK: ihp-sg13g2
cace_format: 5.2

# scripts/cace_grid.py runs this datasheet one chunk at a time, with these paths made absolute,
# the extracted netlist of signoff placed as the pex netlist and the loop of the stability bench broken
paths:
  root: ../../..
  schematic: blocks/pga
  layout: build/gds
  netlist: build/cace/netlist
  templates: blocks/pga/cace/templates
  scripts: blocks/pga/cace/scripts
  documentation: build/cace/documentation
  runs: build/cace/runs

pins:
  vdd:
    description: supply
    type: power
    direction: inout
    Vmin: 3.0
    Vmax: 3.6
  vss:
    description: ground
    type: ground
    direction: inout
  inp:
    description: positive input, common mode 1.65 V
    type: signal
    direction: input
  inn:
    description: negative input, common mode 1.65 V
    type: signal
    direction: input
  outp:
    description: positive output, 150 fF load
    type: signal
    direction: output
  outn:
    description: negative output, 150 fF load
    type: signal
    direction: output
  g0:
    description: gain code, lowest bit of the thermometer code
    type: digital
    direction: input
  g1:
    description: gain code, middle bit
    type: digital
    direction: input
  g2:
    description: gain code, highest bit
    type: digital
    direction: input
  pd:
    description: power-down, active high
    type: digital
    direction: input
  ibias:
    description: 10 uA bias reference, sunk by the block, off while pd is high
    type: signal
    direction: input

default_conditions:
  mos:
    display: MOS corner
    description: section of cornerMOShv.lib and cornerMOSlv.lib
    typical: tt
  res:
    display: resistor corner
    description: section of cornerRES.lib, and of cornerCAP.lib with it
    typical: typ
  vdd:
    display: supply
    unit: V
    typical: 3.3
  temperature:
    display: temperature
    unit: C
    typical: 27
  seed:
    display: seed
    description: seed of the mismatch sample; no device is drawn at random without mismatch
    typical: 1
  broken_netlist:
    display: netlist with the loop broken
    description: copy of the netlist with the follower gate of the p half on xp_break, written by scripts/cace_grid.py
    typical: build/cace/netlist/broken.spice

parameters:
  ac:
    display: gain step and bandwidth
    description: AC analysis with a differential source, 150 fF on each output, codes 000, 001, 011 and 111
    spec:
      gain_db:
        display: low-frequency gain of each code
        unit: dB
        typical:
          value: any
      step_db:
        display: gain step between adjacent codes
        unit: dB
        minimum:
          value: 5.5
        typical:
          value: any
        maximum:
          value: 6.5
      bw_mhz:
        display: -3 dB bandwidth at every code
        unit: MHz
        minimum:
          value: 80
        typical:
          value: any
      rout_kohm:
        display: output resistance of each side at 1 kHz
        unit: kOhm
        typical:
          value: any
      gain_re:
        display: signed differential gain of each code, the real part at 1 kHz; negative, as the block inverts
        unit: V/V
        typical:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: []
        script: post.py
        script_variables: [gain_db, step_db, bw_mhz, rout_kohm, gain_re]
        spiceinit_path: blocks/pga/cace/spiceinit
    conditions:
      mos:
        enumerate: [tt, ss, ff, sf, fs]
      res:
        enumerate: [typ, bcs, wcs]
      vdd:
        enumerate: [3.0, 3.3, 3.6]
      temperature:
        enumerate: [-40, 27, 125]

  ac_mismatch:
    display: gain step over mismatch
    description: the ac bench in 30 fixed-seed Monte Carlo samples of device mismatch at tt, typ, 3.3 V and 27 C
    spec:
      gain_db:
        display: low-frequency gain of each code
        unit: dB
        typical:
          value: any
      step_db:
        display: gain step between adjacent codes, every sample
        unit: dB
        minimum:
          value: 5.5
        typical:
          value: any
        maximum:
          value: 6.5
      bw_mhz:
        display: -3 dB bandwidth at every code, every sample
        unit: MHz
        minimum:
          value: 80
          fail: false
        typical:
          value: any
      rout_kohm:
        display: output resistance of each side at 1 kHz
        unit: kOhm
        typical:
          value: any
      gain_re:
        display: signed differential gain of each code, the real part at 1 kHz; negative, as the block inverts
        unit: V/V
        typical:
          value: any
    tool:
      ngspice:
        template: ac_mismatch.sch
        format: ascii
        suffix: .data
        variables: []
        script: post.py
        script_variables: [gain_db, step_db, bw_mhz, rout_kohm, gain_re]
        spiceinit_path: blocks/pga/cace/spiceinit
    conditions:
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]

  op_mismatch:
    display: operating point over mismatch
    description: the op bench in the same 30 fixed-seed Monte Carlo samples as ac_mismatch, for the output offset of each code
    spec:
      idd_ua:
        display: supply current, enabled
        unit: uA
        typical:
          value: any
      vocm_v:
        display: output common mode, enabled
        unit: V
        typical:
          value: any
      vod_mv:
        display: differential output offset, enabled, zero input
        unit: mV
        typical:
          value: any
      vbias_v:
        display: voltage of the bias pin, enabled
        unit: V
        typical:
          value: any
      ipd_na:
        display: supply current, pd asserted
        unit: nA
        typical:
          value: any
    tool:
      ngspice:
        template: op_mismatch.sch
        format: ascii
        suffix: .data
        variables: []
        script: post.py
        script_variables: [idd_ua, vocm_v, vod_mv, vbias_v, ipd_na]
        spiceinit_path: blocks/pga/cace/spiceinit
    conditions:
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]

  thd:
    display: harmonic distortion
    description: 10 MHz, 0.2 Vpp differential output, every code centred and with the three-sigma input offset
    spec:
      thd_db:
        display: THD, harmonics 2 to 9
        unit: dB
        typical:
          value: any
        maximum:
          value: -60
    tool:
      ngspice:
        template: thd.sch
        format: ascii
        suffix: .data
        variables: []
        script: post.py
        script_variables: [thd_db]
        spiceinit_path: blocks/pga/cace/spiceinit
    conditions:
      mos:
        enumerate: [tt, ss, ff, sf, fs]
      res:
        enumerate: [typ, bcs, wcs]
      vdd:
        enumerate: [3.0, 3.3, 3.6]
      temperature:
        enumerate: [-40, 27, 125]

  op:
    display: supply current
    description: operating points with pd low and high at every code; the 10 uA reference is counted while enabled, and the output common mode, the differential output with zero input and the bias pin voltage are read while enabled
    spec:
      idd_ua:
        display: supply current, enabled
        unit: uA
        typical:
          value: any
        maximum:
          value: 400
      vocm_v:
        display: output common mode, enabled
        unit: V
        typical:
          value: any
      vod_mv:
        display: differential output offset, enabled, zero input
        unit: mV
        typical:
          value: any
      vbias_v:
        display: voltage of the bias pin, enabled
        unit: V
        typical:
          value: any
      ipd_na:
        display: supply current, pd asserted
        unit: nA
        typical:
          value: any
        maximum:
          value: 100
          fail: false
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        variables: []
        script: post.py
        script_variables: [idd_ua, vocm_v, vod_mv, vbias_v, ipd_na]
        spiceinit_path: blocks/pga/cace/spiceinit
    conditions:
      mos:
        enumerate: [tt, ss, ff, sf, fs]
      res:
        enumerate: [typ, bcs, wcs]
      vdd:
        enumerate: [3.0, 3.3, 3.6]
      temperature:
        enumerate: [-40, 27, 125]

  noise:
    display: input-referred noise
    description: noise density at 10 MHz, code 000, referred to the differential source
    spec:
      vn_nv:
        display: input-referred noise at 10 MHz
        unit: nV/rtHz
        typical:
          value: any
        maximum:
          value: 80
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: []
        script: post.py
        script_variables: [vn_nv]
        spiceinit_path: blocks/pga/cace/spiceinit
    conditions:
      mos:
        enumerate: [tt, ss, ff, sf, fs]
      res:
        enumerate: [typ, bcs, wcs]
      vdd:
        enumerate: [3.0, 3.3, 3.6]
      temperature:
        enumerate: [-40, 27, 125]

  wake:
    display: wake-up
    description: time from the fall of pd until the output lies within 0.2 dB and 10 mV of its enabled operating point
    spec:
      settle_ns:
        display: enable to settled
        unit: ns
        typical:
          value: any
        maximum:
          value: 1000
    tool:
      ngspice:
        template: wake.sch
        format: ascii
        suffix: .data
        variables: []
        script: post.py
        script_variables: [settle_ns]
        spiceinit_path: blocks/pga/cace/spiceinit
    conditions:
      mos:
        enumerate: [tt, ss, ff, sf, fs]
      res:
        enumerate: [typ, bcs, wcs]
      vdd:
        enumerate: [3.0, 3.3, 3.6]
      temperature:
        enumerate: [-40, 27, 125]

  stability:
    display: local loop stability
    description: phase margin of the p half's local loop, broken at the gate of its follower, every code
    spec:
      pm_deg:
        display: phase margin
        unit: deg
        minimum:
          value: 60
        typical:
          value: any
      fc_mhz:
        display: loop crossover
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: stability.sch
        format: ascii
        suffix: .data
        variables: []
        script: post.py
        script_variables: [pm_deg, fc_mhz]
        spiceinit_path: blocks/pga/cace/spiceinit
    conditions:
      mos:
        enumerate: [tt, ss, ff, sf, fs]
      res:
        enumerate: [typ, bcs, wcs]
      vdd:
        enumerate: [3.0, 3.3, 3.6]
      temperature:
        enumerate: [-40, 27, 125]
