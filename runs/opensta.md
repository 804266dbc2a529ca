# OpenSTA's reading of the three-state tables

Written by `make opensta` (`pesto opensta`) from build/lib and the extracted netlists in build/extracted.
Each input is driven by a 53.1 ps ramp (20 % to 80 %), and the net outside the output pin carries the load.
ngspice simulates the extracted cell with that load on its output, measured as the characteriser measures its tables.
OpenSTA (`sta`) reads the same Liberty with `set_load` of that load, and then of that load less the pin's own
capacitance, on a one-cell design (`report_dcalc`). Delays in ps; a positive miss is OpenSTA slower than ngspice.

## tt_025C_1v80

| Cell | Arc | Load on the net (fF) | ngspice | OpenSTA | Miss | OpenSTA, load less the pin | Miss |
|---|---|---|---|---|---|---|---|
| pesto_einv_1 | A to Z delay, Z rising | 5.0 | 210.2 | 236.5 | +12.5 % | 210.1 | -0.1 % |
| pesto_einv_1 | A to Z delay, Z falling | 5.0 | 135.7 | 153.1 | +12.9 % | 135.6 | -0.1 % |
| pesto_einv_1 | TE to Z enable, Z rising | 5.0 | 150.3 | 176.3 | +17.3 % | 150.2 | -0.1 % |
| pesto_einv_1 | TE to Z enable, Z falling | 5.0 | 97.9 | 115.3 | +17.8 % | 97.7 | -0.2 % |
| pesto_einv_1 | A to Z delay, Z rising | 20.0 | 440.1 | 465.7 | +5.8 % | 439.8 | -0.0 % |
| pesto_einv_1 | A to Z delay, Z falling | 20.0 | 288.0 | 304.9 | +5.9 % | 287.8 | -0.1 % |
| pesto_einv_1 | TE to Z enable, Z rising | 20.0 | 379.0 | 404.7 | +6.8 % | 378.9 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z falling | 20.0 | 250.1 | 267.0 | +6.8 % | 249.9 | -0.1 % |
| pesto_einvtg_1 | A to Z delay, Z rising | 5.0 | 132.5 | 148.5 | +12.1 % | 132.5 | -0.0 % |
| pesto_einvtg_1 | A to Z delay, Z falling | 5.0 | 72.1 | 80.0 | +11.0 % | 72.1 | -0.0 % |
| pesto_einvtg_1 | TE to Z enable, Z rising | 5.0 | 90.3 | 105.2 | +16.5 % | 90.4 | +0.1 % |
| pesto_einvtg_1 | TE to Z enable, Z falling | 5.0 | 54.7 | 63.0 | +15.3 % | 54.7 | +0.1 % |
| pesto_einvtg_1 | A to Z delay, Z rising | 20.0 | 277.4 | 293.3 | +5.7 % | 277.4 | +0.0 % |
| pesto_einvtg_1 | A to Z delay, Z falling | 20.0 | 144.1 | 152.0 | +5.5 % | 144.1 | +0.0 % |
| pesto_einvtg_1 | TE to Z enable, Z rising | 20.0 | 228.9 | 245.2 | +7.1 % | 229.6 | +0.3 % |
| pesto_einvtg_1 | TE to Z enable, Z falling | 20.0 | 129.1 | 136.9 | +6.0 % | 128.9 | -0.1 % |

## ss_100C_1v60

| Cell | Arc | Load on the net (fF) | ngspice | OpenSTA | Miss | OpenSTA, load less the pin | Miss |
|---|---|---|---|---|---|---|---|
| pesto_einv_1 | A to Z delay, Z rising | 5.0 | 302.2 | 343.0 | +13.5 % | 302.1 | -0.0 % |
| pesto_einv_1 | A to Z delay, Z falling | 5.0 | 221.7 | 253.4 | +14.3 % | 221.7 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z rising | 5.0 | 224.4 | 265.1 | +18.1 % | 224.4 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z falling | 5.0 | 156.7 | 188.3 | +20.2 % | 156.6 | -0.0 % |
| pesto_einv_1 | A to Z delay, Z rising | 20.0 | 635.7 | 675.9 | +6.3 % | 635.6 | -0.0 % |
| pesto_einv_1 | A to Z delay, Z falling | 20.0 | 480.1 | 511.2 | +6.5 % | 480.0 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z rising | 20.0 | 557.2 | 597.4 | +7.2 % | 557.1 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z falling | 20.0 | 415.0 | 446.1 | +7.5 % | 414.9 | -0.0 % |
| pesto_einvtg_1 | A to Z delay, Z rising | 5.0 | 191.1 | 216.5 | +13.3 % | 191.1 | -0.0 % |
| pesto_einvtg_1 | A to Z delay, Z falling | 5.0 | 108.1 | 122.0 | +12.8 % | 108.1 | +0.0 % |
| pesto_einvtg_1 | TE to Z enable, Z rising | 5.0 | 136.6 | 160.5 | +17.5 % | 136.6 | +0.0 % |
| pesto_einvtg_1 | TE to Z enable, Z falling | 5.0 | 80.0 | 95.0 | +18.7 % | 80.0 | +0.0 % |
| pesto_einvtg_1 | A to Z delay, Z rising | 20.0 | 408.8 | 434.4 | +6.3 % | 408.9 | +0.0 % |
| pesto_einvtg_1 | A to Z delay, Z falling | 20.0 | 226.9 | 240.9 | +6.1 % | 227.0 | +0.0 % |
| pesto_einvtg_1 | TE to Z enable, Z rising | 20.0 | 346.0 | 371.3 | +7.3 % | 346.3 | +0.1 % |
| pesto_einvtg_1 | TE to Z enable, Z falling | 20.0 | 204.9 | 218.9 | +6.8 % | 204.6 | -0.2 % |

