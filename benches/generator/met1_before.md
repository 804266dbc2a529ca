| Cell | Met1 (um2) | Rectangles |
|---|---|---|
| pesto_inv_1 | 0.0000 | 0 |
| pesto_mux2i_1 | 1.6869 | 81 |
| pesto_einv_1 | 1.6160 | 76 |
| pesto_einvtg_1 | 1.9842 | 90 |
