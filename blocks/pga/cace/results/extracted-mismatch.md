<!-- written by cace for chunk mismatch of the extracted netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| low-frequency gain of each code | ngspice              | gain_db              |               ​ |          ​ |          any |   9.161 dB |            ​ |          ​ |   Pass ✅    |
| gain step between adjacent codes, every sample | ngspice              | step_db              |          5.5 dB |   5.926 dB |          any |   5.994 dB |       6.5 dB |   6.086 dB |   Pass ✅    |
| -3 dB bandwidth at every code, every sample | ngspice              | bw_mhz               |          80 MHz | 102.521 MHz |          any | 113.379 MHz |            ​ |          ​ |   Pass ✅    |
| output resistance of each side at 1 kHz | ngspice              | rout_kohm            |               ​ |          ​ |          any | 5.600 kOhm |            ​ |          ​ |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 373.008 uA |            ​ |          ​ |   Pass ✅    |
| output common mode, enabled | ngspice              | vocm_v               |               ​ |          ​ |          any |    2.818 V |            ​ |          ​ |   Pass ✅    |
| differential output offset, enabled, zero input | ngspice              | vod_mv               |               ​ |          ​ |          any |  -1.948 mV |            ​ |          ​ |   Pass ✅    |
| voltage of the bias pin, enabled | ngspice              | vbias_v              |               ​ |          ​ |          any |    1.251 V |            ​ |          ​ |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.010 nA |            ​ |          ​ |   Pass ✅    |


## Plots
