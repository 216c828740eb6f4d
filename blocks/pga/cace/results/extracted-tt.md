<!-- written by cace for chunk tt of the extracted netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| low-frequency gain of each code | ngspice              | gain_db              |               ​ |          ​ |          any |   8.204 dB |            ​ |          ​ |   Pass ✅    |
| gain step between adjacent codes | ngspice              | step_db              |          5.5 dB |   5.982 dB |          any |   5.999 dB |       6.5 dB |   6.006 dB |   Pass ✅    |
| -3 dB bandwidth at every code | ngspice              | bw_mhz               |          80 MHz | 87.227 MHz |          any | 112.775 MHz |            ​ |          ​ |   Pass ✅    |
| output resistance of each side at 1 kHz | ngspice              | rout_kohm            |               ​ |          ​ |          any | 5.479 kOhm |            ​ |          ​ |   Pass ✅    |
| THD, harmonics 2 to 9 | ngspice              | thd_db               |               ​ |          ​ |          any | -77.648 dB |       -60 dB | -63.280 dB |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 372.676 uA |       400 uA | 375.254 uA |   Pass ✅    |
| output common mode, enabled | ngspice              | vocm_v               |               ​ |          ​ |          any |    2.830 V |            ​ |          ​ |   Pass ✅    |
| differential output offset, enabled, zero input | ngspice              | vod_mv               |               ​ |          ​ |          any |  -0.000 mV |            ​ |          ​ |   Pass ✅    |
| voltage of the bias pin, enabled | ngspice              | vbias_v              |               ​ |          ​ |          any |    1.251 V |            ​ |          ​ |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.010 nA |       100 nA |   3.273 nA |   Pass ✅    |
| input-referred noise at 10 MHz | ngspice              | vn_nv                |               ​ |          ​ |          any | 44.650 nV/rtHz |   80 nV/rtHz | 58.428 nV/rtHz |   Pass ✅    |
| enable to settled    | ngspice              | settle_ns            |               ​ |          ​ |          any | 222.099 ns |      1000 ns | 233.273 ns |   Pass ✅    |
| phase margin         | ngspice              | pm_deg               |          60 deg | 61.050 deg |          any | 70.400 deg |            ​ |          ​ |   Pass ✅    |
| loop crossover       | ngspice              | fc_mhz               |             any | 98.633 MHz |          any | 146.150 MHz |          any | 223.657 MHz |   Pass ✅    |


## Plots
