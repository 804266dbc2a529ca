# OpenSTA's reading of the three-state tables

Written by `make opensta` (`pesto opensta`) from build/lib and the extracted netlists in build/extracted.
Each input is driven by a 53.1 ps ramp (20 % to 80 %), and the net outside the output pin carries the load.
ngspice simulates the extracted cell with that load on its output, measured as the characteriser measures its tables.
OpenSTA (`sta`) reads the same Liberty with `set_load` of that load, and then of that load less the pin's own
capacitance, on a one-cell design (`report_dcalc`). Delays in ps; a positive miss is OpenSTA slower than ngspice.

## tt_025C_1v80

| Cell | Arc | Load on the net (fF) | ngspice | OpenSTA | Miss | OpenSTA, load less the pin | Miss |
|---|---|---|---|---|---|---|---|
| pesto_einv_1 | A to Z delay, Z rising | 5.0 | 208.2 | 232.7 | +11.8 % | 208.1 | -0.0 % |
| pesto_einv_1 | A to Z delay, Z falling | 5.0 | 134.4 | 150.7 | +12.1 % | 134.4 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z rising | 5.0 | 145.4 | 169.7 | +16.7 % | 145.4 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z falling | 5.0 | 96.7 | 113.0 | +16.8 % | 96.7 | -0.0 % |
| pesto_einv_1 | A to Z delay, Z rising | 20.0 | 438.1 | 461.9 | +5.4 % | 437.8 | -0.0 % |
| pesto_einv_1 | A to Z delay, Z falling | 20.0 | 286.7 | 302.5 | +5.5 % | 286.6 | -0.1 % |
| pesto_einv_1 | TE to Z enable, Z rising | 20.0 | 374.3 | 398.1 | +6.4 % | 374.1 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z falling | 20.0 | 248.9 | 264.7 | +6.3 % | 248.7 | -0.1 % |
| pesto_einvtg_1 | A to Z delay, Z rising | 5.0 | 135.5 | 152.1 | +12.3 % | 135.4 | -0.0 % |
| pesto_einvtg_1 | A to Z delay, Z falling | 5.0 | 73.5 | 81.8 | +11.2 % | 73.5 | -0.0 % |
| pesto_einvtg_1 | TE to Z enable, Z rising | 5.0 | 95.5 | 110.8 | +16.0 % | 95.7 | +0.1 % |
| pesto_einvtg_1 | TE to Z enable, Z falling | 5.0 | 52.9 | 61.5 | +16.2 % | 53.0 | +0.2 % |
| pesto_einvtg_1 | A to Z delay, Z rising | 20.0 | 280.4 | 297.0 | +5.9 % | 280.4 | +0.0 % |
| pesto_einvtg_1 | A to Z delay, Z falling | 20.0 | 145.5 | 153.8 | +5.7 % | 145.5 | -0.0 % |
| pesto_einvtg_1 | TE to Z enable, Z rising | 20.0 | 233.4 | 250.3 | +7.3 % | 234.1 | +0.3 % |
| pesto_einvtg_1 | TE to Z enable, Z falling | 20.0 | 127.8 | 135.9 | +6.3 % | 127.6 | -0.2 % |

## ss_100C_1v60

| Cell | Arc | Load on the net (fF) | ngspice | OpenSTA | Miss | OpenSTA, load less the pin | Miss |
|---|---|---|---|---|---|---|---|
| pesto_einv_1 | A to Z delay, Z rising | 5.0 | 299.1 | 337.3 | +12.8 % | 299.1 | -0.0 % |
| pesto_einv_1 | A to Z delay, Z falling | 5.0 | 219.6 | 249.2 | +13.5 % | 219.6 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z rising | 5.0 | 217.0 | 255.1 | +17.6 % | 217.0 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z falling | 5.0 | 154.7 | 184.3 | +19.2 % | 154.6 | -0.0 % |
| pesto_einv_1 | A to Z delay, Z rising | 20.0 | 632.7 | 670.4 | +6.0 % | 632.6 | -0.0 % |
| pesto_einv_1 | A to Z delay, Z falling | 20.0 | 478.0 | 507.2 | +6.1 % | 477.9 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z rising | 20.0 | 549.9 | 587.6 | +6.9 % | 549.8 | -0.0 % |
| pesto_einv_1 | TE to Z enable, Z falling | 20.0 | 413.0 | 442.1 | +7.1 % | 412.9 | -0.0 % |
| pesto_einvtg_1 | A to Z delay, Z rising | 5.0 | 195.4 | 221.8 | +13.5 % | 195.4 | -0.0 % |
| pesto_einvtg_1 | A to Z delay, Z falling | 5.0 | 110.2 | 124.6 | +13.1 % | 110.2 | +0.0 % |
| pesto_einvtg_1 | TE to Z enable, Z rising | 5.0 | 145.2 | 169.7 | +16.8 % | 145.3 | +0.0 % |
| pesto_einvtg_1 | TE to Z enable, Z falling | 5.0 | 77.1 | 92.6 | +20.1 % | 77.1 | +0.0 % |
| pesto_einvtg_1 | A to Z delay, Z rising | 20.0 | 413.2 | 439.8 | +6.4 % | 413.2 | +0.0 % |
| pesto_einvtg_1 | A to Z delay, Z falling | 20.0 | 229.0 | 243.5 | +6.3 % | 229.0 | +0.0 % |
| pesto_einvtg_1 | TE to Z enable, Z rising | 20.0 | 352.7 | 378.9 | +7.4 % | 353.1 | +0.1 % |
| pesto_einvtg_1 | TE to Z enable, Z falling | 20.0 | 202.7 | 217.4 | +7.2 % | 202.3 | -0.2 % |

