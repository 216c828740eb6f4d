<!-- written by cace for chunk fs of the schematic netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| gain step between adjacent codes | ngspice              | step_db              |          5.5 dB |   5.985 dB |          any |   6.001 dB |       6.5 dB |   6.007 dB |   Pass ✅    |
| -3 dB bandwidth at every code | ngspice              | bw_mhz               |          80 MHz | 117.328 MHz |          any | 150.925 MHz |            ​ |          ​ |   Pass ✅    |
| THD, harmonics 2 to 9 | ngspice              | thd_db               |               ​ |          ​ |          any | -78.183 dB |       -60 dB | -63.087 dB |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 354.854 uA |       400 uA | 357.324 uA |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.009 nA |       100 nA |   3.833 nA |   Pass ✅    |
| input-referred noise at 10 MHz | ngspice              | vn_nv                |               ​ |          ​ |          any | 44.195 nV/rtHz |   80 nV/rtHz | 58.966 nV/rtHz |   Pass ✅    |
| enable to settled    | ngspice              | settle_ns            |               ​ |          ​ |          any | 138.574 ns |      1000 ns | 169.913 ns |   Pass ✅    |
| phase margin         | ngspice              | pm_deg               |          60 deg | 62.160 deg |          any | 74.729 deg |            ​ |          ​ |   Pass ✅    |
| loop crossover       | ngspice              | fc_mhz               |             any | 197.029 MHz |          any | 288.559 MHz |          any | 440.727 MHz |   Pass ✅    |


## Plots
