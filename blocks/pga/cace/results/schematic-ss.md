<!-- written by cace for chunk ss of the schematic netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| gain step between adjacent codes | ngspice              | step_db              |          5.5 dB |   5.986 dB |          any |   5.999 dB |       6.5 dB |   6.006 dB |   Pass ✅    |
| -3 dB bandwidth at every code | ngspice              | bw_mhz               |          80 MHz | 117.015 MHz |          any | 150.696 MHz |            ​ |          ​ |   Pass ✅    |
| THD, harmonics 2 to 9 | ngspice              | thd_db               |               ​ |          ​ |          any | -79.465 dB |       -60 dB | -63.825 dB |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 354.229 uA |       400 uA | 356.653 uA |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.001 nA |       100 nA |   1.068 nA |   Pass ✅    |
| input-referred noise at 10 MHz | ngspice              | vn_nv                |               ​ |          ​ |          any | 45.010 nV/rtHz |   80 nV/rtHz | 61.193 nV/rtHz |   Pass ✅    |
| enable to settled    | ngspice              | settle_ns            |               ​ |          ​ |          any | 149.377 ns |      1000 ns | 169.852 ns |   Pass ✅    |
| phase margin         | ngspice              | pm_deg               |          60 deg | 62.746 deg |          any | 74.186 deg |            ​ |          ​ |   Pass ✅    |
| loop crossover       | ngspice              | fc_mhz               |             any | 198.975 MHz |          any | 286.138 MHz |          any | 427.550 MHz |   Pass ✅    |


## Plots
