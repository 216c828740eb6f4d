<!-- written by cace for chunk mismatch of the schematic netlist; copied by scripts/cace_grid.py -->

# CACE Summary for pga

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| gain step between adjacent codes, every sample | ngspice              | step_db              |          5.5 dB |   5.886 dB |          any |   6.002 dB |       6.5 dB |   6.081 dB |   Pass ✅    |
| -3 dB bandwidth at every code, every sample | ngspice              | bw_mhz               |          80 MHz | 144.115 MHz |          any | 149.333 MHz |            ​ |          ​ |   Pass ✅    |


## Plots
