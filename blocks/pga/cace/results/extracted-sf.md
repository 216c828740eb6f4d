<!-- written by cace for chunk sf of the extracted netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| low-frequency gain of each code | ngspice              | gain_db              |               ​ |          ​ |          any |   8.100 dB |            ​ |          ​ |   Pass ✅    |
| gain step between adjacent codes | ngspice              | step_db              |          5.5 dB |   5.980 dB |          any |   5.998 dB |       6.5 dB |   6.006 dB |   Pass ✅    |
| -3 dB bandwidth at every code | ngspice              | bw_mhz               |          80 MHz | 86.824 MHz |          any | 112.347 MHz |            ​ |          ​ |   Pass ✅    |
| output resistance of each side at 1 kHz | ngspice              | rout_kohm            |               ​ |          ​ |          any | 5.479 kOhm |            ​ |          ​ |   Pass ✅    |
| THD, harmonics 2 to 9 | ngspice              | thd_db               |               ​ |          ​ |          any | -77.974 dB |       -60 dB | -63.382 dB |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 372.630 uA |       400 uA | 375.206 uA |   Pass ✅    |
| output common mode, enabled | ngspice              | vocm_v               |               ​ |          ​ |          any |    2.830 V |            ​ |          ​ |   Pass ✅    |
| differential output offset, enabled, zero input | ngspice              | vod_mv               |               ​ |          ​ |          any |  -0.000 mV |            ​ |          ​ |   Pass ✅    |
| voltage of the bias pin, enabled | ngspice              | vbias_v              |               ​ |          ​ |          any |    1.282 V |            ​ |          ​ |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.018 nA |       100 nA |   2.652 nA |   Pass ✅    |
| input-referred noise at 10 MHz | ngspice              | vn_nv                |               ​ |          ​ |          any | 44.997 nV/rtHz |   80 nV/rtHz | 59.235 nV/rtHz |   Pass ✅    |
| enable to settled    | ngspice              | settle_ns            |               ​ |          ​ |          any | 226.105 ns |      1000 ns | 236.823 ns |   Pass ✅    |
| phase margin         | ngspice              | pm_deg               |          60 deg | 61.151 deg |          any | 70.345 deg |            ​ |          ​ |   Pass ✅    |
| loop crossover       | ngspice              | fc_mhz               |             any | 98.136 MHz |          any | 145.071 MHz |          any | 221.229 MHz |   Pass ✅    |


## Plots
