| Cell | Sites | Time on one core (s) | z3 work | Met1 (um2) | Rectangles |
|---|---|---|---|---|---|
| pesto_inv_1 | 3 | 0.3 | 855,278 | 0.0000 | 0 |
| pesto_mux2i_1 | 8 | 9.2 | 24,832,456 | 1.6144 | 76 |
| pesto_einv_1 | 7 | 11.6 | 26,448,976 | 0.8380 | 40 |
| pesto_einvtg_1 | 7 | 25.9 | 73,862,608 | 1.1212 | 51 |
