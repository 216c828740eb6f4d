<!-- written by cace for chunk tt of the schematic netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| gain step between adjacent codes | ngspice              | step_db              |          5.5 dB |   5.988 dB |          any |   6.001 dB |       6.5 dB |   6.007 dB |   Pass ✅    |
| -3 dB bandwidth at every code | ngspice              | bw_mhz               |          80 MHz | 117.291 MHz |          any | 151.024 MHz |            ​ |          ​ |   Pass ✅    |
| THD, harmonics 2 to 9 | ngspice              | thd_db               |               ​ |          ​ |          any | -78.677 dB |       -60 dB | -63.435 dB |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 354.808 uA |       400 uA | 357.262 uA |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.015 nA |       100 nA |   2.770 nA |   Pass ✅    |
| input-referred noise at 10 MHz | ngspice              | vn_nv                |               ​ |          ​ |          any | 44.518 nV/rtHz |   80 nV/rtHz | 59.765 nV/rtHz |   Pass ✅    |
| enable to settled    | ngspice              | settle_ns            |               ​ |          ​ |          any | 142.795 ns |      1000 ns | 164.323 ns |   Pass ✅    |
| phase margin         | ngspice              | pm_deg               |          60 deg | 62.091 deg |          any | 74.362 deg |            ​ |          ​ |   Pass ✅    |
| loop crossover       | ngspice              | fc_mhz               |             any | 198.300 MHz |          any | 288.561 MHz |          any | 436.272 MHz |   Pass ✅    |


## Plots
