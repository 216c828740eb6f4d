<!-- written by cace for chunk mismatch of the extracted netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| gain step between adjacent codes, every sample | ngspice              | step_db              |          5.5 dB |   5.924 dB |          any |   5.996 dB |       6.5 dB |   6.071 dB |   Pass ✅    |
| -3 dB bandwidth at every code, every sample | ngspice              | bw_mhz               |          80 MHz | 125.516 MHz |          any | 137.403 MHz |            ​ |          ​ |   Pass ✅    |


## Plots
