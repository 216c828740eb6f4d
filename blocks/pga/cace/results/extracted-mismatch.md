<!-- written by cace for chunk mismatch of the extracted netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| low-frequency gain of each code | ngspice              | gain_db              |               ​ |          ​ |          any |   9.174 dB |            ​ |          ​ |   Pass ✅    |
| gain step between adjacent codes, every sample | ngspice              | step_db              |          5.5 dB |   5.879 dB |          any |   5.999 dB |       6.5 dB |   6.102 dB |   Pass ✅    |
| -3 dB bandwidth at every code, every sample | ngspice              | bw_mhz               |          80 MHz | 104.108 MHz |          any | 112.413 MHz |            ​ |          ​ |   Pass ✅    |
| output resistance of each side at 1 kHz | ngspice              | rout_kohm            |               ​ |          ​ |          any | 5.594 kOhm |            ​ |          ​ |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 389.243 uA |            ​ |          ​ |   Pass ✅    |
| output common mode, enabled | ngspice              | vocm_v               |               ​ |          ​ |          any |    2.800 V |            ​ |          ​ |   Pass ✅    |
| differential output offset, enabled, zero input | ngspice              | vod_mv               |               ​ |          ​ |          any |   2.700 mV |            ​ |          ​ |   Pass ✅    |
| voltage of the bias pin, enabled | ngspice              | vbias_v              |               ​ |          ​ |          any |    1.251 V |            ​ |          ​ |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.010 nA |            ​ |          ​ |   Pass ✅    |


## Plots
