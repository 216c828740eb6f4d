<!-- written by cace for chunk sf of the schematic netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| gain step between adjacent codes | ngspice              | step_db              |          5.5 dB |   5.988 dB |          any |   6.000 dB |       6.5 dB |   6.007 dB |   Pass ✅    |
| -3 dB bandwidth at every code | ngspice              | bw_mhz               |          80 MHz | 117.198 MHz |          any | 150.994 MHz |            ​ |          ​ |   Pass ✅    |
| THD, harmonics 2 to 9 | ngspice              | thd_db               |               ​ |          ​ |          any | -78.780 dB |       -60 dB | -63.692 dB |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 354.772 uA |       400 uA | 357.220 uA |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.046 nA |       100 nA |   2.646 nA |   Pass ✅    |
| input-referred noise at 10 MHz | ngspice              | vn_nv                |               ​ |          ​ |          any | 44.828 nV/rtHz |   80 nV/rtHz | 60.558 nV/rtHz |   Pass ✅    |
| enable to settled    | ngspice              | settle_ns            |               ​ |          ​ |          any | 145.171 ns |      1000 ns | 165.626 ns |   Pass ✅    |
| phase margin         | ngspice              | pm_deg               |          60 deg | 62.048 deg |          any | 74.175 deg |            ​ |          ​ |   Pass ✅    |
| loop crossover       | ngspice              | fc_mhz               |             any | 198.984 MHz |          any | 287.982 MHz |          any | 431.483 MHz |   Pass ✅    |


## Plots
