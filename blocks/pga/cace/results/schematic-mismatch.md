<!-- written by cace for chunk mismatch of the schematic netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| low-frequency gain of each code | ngspice              | gain_db              |               ​ |          ​ |          any |   9.263 dB |            ​ |          ​ |   Pass ✅    |
| gain step between adjacent codes, every sample | ngspice              | step_db              |          5.5 dB |   5.888 dB |          any |   5.999 dB |       6.5 dB |   6.072 dB |   Pass ✅    |
| -3 dB bandwidth at every code, every sample | ngspice              | bw_mhz               |          80 MHz | 120.166 MHz |          any | 127.321 MHz |            ​ |          ​ |   Pass ✅    |
| output resistance of each side at 1 kHz | ngspice              | rout_kohm            |               ​ |          ​ |          any | 5.600 kOhm |            ​ |          ​ |   Pass ✅    |
| supply current, enabled | ngspice              | idd_ua               |               ​ |          ​ |          any | 371.347 uA |            ​ |          ​ |   Pass ✅    |
| output common mode, enabled | ngspice              | vocm_v               |               ​ |          ​ |          any |    2.820 V |            ​ |          ​ |   Pass ✅    |
| differential output offset, enabled, zero input | ngspice              | vod_mv               |               ​ |          ​ |          any |  -4.105 mV |            ​ |          ​ |   Pass ✅    |
| voltage of the bias pin, enabled | ngspice              | vbias_v              |               ​ |          ​ |          any |    1.250 V |            ​ |          ​ |   Pass ✅    |
| supply current, pd asserted | ngspice              | ipd_na               |               ​ |          ​ |          any |   0.016 nA |            ​ |          ​ |   Pass ✅    |


## Plots
