<!-- written by cace for chunk ss of the extracted netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| low-frequency gain of each code | ngspice              | gain_db              |               ​ |          ​ |          any |   7.996 dB |            ​ |          ​ |   Pass ✅    |
| gain step between adjacent codes | ngspice              | step_db              |          5.5 dB |   5.975 dB |          any |   5.997 dB |       6.5 dB |   6.005 dB |   Pass ✅    |
| -3 dB bandwidth at every code | ngspice              | bw_mhz               |          80 MHz | 85.959 MHz |          any | 111.586 MHz |            ​ |          ​ |   Pass ✅    |
| output resistance of each side at 1 kHz | ngspice              | rout_kohm            |               ​ |          ​ |          any | 5.478 kOhm |            ​ |          ​ |   Pass ✅    |
| THD, harmonics 2 to 9 | ngspice              | thd_db               |               ​ |          ​ |          any | -78.059 dB |       -60 dB | -63.421 dB |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 372.023 uA |       400 uA | 374.584 uA |   Pass ✅    |
| output common mode, enabled | ngspice              | vocm_v               |               ​ |          ​ |          any |    2.831 V |            ​ |          ​ |   Pass ✅    |
| differential output offset, enabled, zero input | ngspice              | vod_mv               |               ​ |          ​ |          any |  -0.000 mV |            ​ |          ​ |   Pass ✅    |
| voltage of the bias pin, enabled | ngspice              | vbias_v              |               ​ |          ​ |          any |    1.313 V |            ​ |          ​ |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.004 nA |       100 nA |   1.299 nA |   Pass ✅    |
| input-referred noise at 10 MHz | ngspice              | vn_nv                |               ​ |          ​ |          any | 45.171 nV/rtHz |   80 nV/rtHz | 59.803 nV/rtHz |   Pass ✅    |
| enable to settled    | ngspice              | settle_ns            |               ​ |          ​ |          any | 232.701 ns |      1000 ns | 243.294 ns |   Pass ✅    |
| phase margin         | ngspice              | pm_deg               |          60 deg | 61.619 deg |          any | 70.458 deg |            ​ |          ​ |   Pass ✅    |
| loop crossover       | ngspice              | fc_mhz               |             any | 97.037 MHz |          any | 142.920 MHz |          any | 217.536 MHz |   Pass ✅    |


## Plots
