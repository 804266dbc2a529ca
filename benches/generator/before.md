| Cell | Sites | Time on one core (s) | z3 work | Outcome |
|---|---|---|---|---|
| pesto_inv_1 | 3 | 0.4 | 685,813 | drawn |
| pesto_mux2i_1 | 8 | 35.6 | 53,746,894 | drawn |
| pesto_einv_1 | none | 568.5 | 1,160,239,992 | none of 216 placements from 7 to 24 sites routed |
| pesto_einvtg_1 | none | 580.2 | 1,141,149,284 | none of 216 placements from 7 to 24 sites routed |
