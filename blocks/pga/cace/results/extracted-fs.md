<!-- written by cace for chunk fs of the extracted netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| low-frequency gain of each code | ngspice              | gain_db              |               ​ |          ​ |          any |   8.333 dB |            ​ |          ​ |   Pass ✅    |
| gain step between adjacent codes | ngspice              | step_db              |          5.5 dB |   5.983 dB |          any |   5.999 dB |       6.5 dB |   6.007 dB |   Pass ✅    |
| -3 dB bandwidth at every code | ngspice              | bw_mhz               |          80 MHz | 87.395 MHz |          any | 112.954 MHz |            ​ |          ​ |   Pass ✅    |
| output resistance of each side at 1 kHz | ngspice              | rout_kohm            |               ​ |          ​ |          any | 5.479 kOhm |            ​ |          ​ |   Pass ✅    |
| THD, harmonics 2 to 9 | ngspice              | thd_db               |               ​ |          ​ |          any | -77.383 dB |       -60 dB | -63.163 dB |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 372.737 uA |       400 uA | 375.325 uA |   Pass ✅    |
| output common mode, enabled | ngspice              | vocm_v               |               ​ |          ​ |          any |    2.830 V |            ​ |          ​ |   Pass ✅    |
| differential output offset, enabled, zero input | ngspice              | vod_mv               |               ​ |          ​ |          any |  -0.000 mV |            ​ |          ​ |   Pass ✅    |
| voltage of the bias pin, enabled | ngspice              | vbias_v              |               ​ |          ​ |          any |    1.219 V |            ​ |          ​ |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.012 nA |       100 nA |   5.041 nA |   Pass ✅    |
| input-referred noise at 10 MHz | ngspice              | vn_nv                |               ​ |          ​ |          any | 44.283 nV/rtHz |   80 nV/rtHz | 57.590 nV/rtHz |   Pass ✅    |
| enable to settled    | ngspice              | settle_ns            |               ​ |          ​ |          any | 218.680 ns |      1000 ns | 229.739 ns |   Pass ✅    |
| phase margin         | ngspice              | pm_deg               |          60 deg | 61.012 deg |          any | 70.541 deg |            ​ |          ​ |   Pass ✅    |
| loop crossover       | ngspice              | fc_mhz               |             any | 99.003 MHz |          any | 147.072 MHz |          any | 226.059 MHz |   Pass ✅    |


## Plots
