<!-- written by cace for chunk ff of the schematic netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| gain step between adjacent codes | ngspice              | step_db              |          5.5 dB |   5.978 dB |          any |   6.001 dB |       6.5 dB |   6.007 dB |   Pass ✅    |
| -3 dB bandwidth at every code | ngspice              | bw_mhz               |          80 MHz | 117.471 MHz |          any | 150.493 MHz |            ​ |          ​ |   Pass ✅    |
| THD, harmonics 2 to 9 | ngspice              | thd_db               |               ​ |          ​ |          any | -76.881 dB |       -60 dB | -61.985 dB |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 355.434 uA |       400 uA | 357.944 uA |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.185 nA |       100 nA |   8.735 nA |   Pass ✅    |
| input-referred noise at 10 MHz | ngspice              | vn_nv                |               ​ |          ​ |          any | 44.085 nV/rtHz |   80 nV/rtHz | 58.510 nV/rtHz |   Pass ✅    |
| enable to settled    | ngspice              | settle_ns            |               ​ |          ​ |          any | 133.534 ns |      1000 ns | 172.668 ns |   Pass ✅    |
| phase margin         | ngspice              | pm_deg               |          60 deg | 61.452 deg |          any | 74.631 deg |            ​ |          ​ |   Pass ✅    |
| loop crossover       | ngspice              | fc_mhz               |             any | 195.854 MHz |          any | 288.898 MHz |          any | 444.079 MHz |   Pass ✅    |


## Plots
