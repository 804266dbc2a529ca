# Leakage with and without gmin

Written by `make leakage` (`pesto leakage`) from build/lib and the extracted netlists in build/extracted.
Each input state's operating point is solved in ngspice with the kit's combined models, first at ngspice's
default gmin of 1e-12 S, as the characteriser and signoff solve it, then at 1e-18 S. Power is drawn
from VPWR and VPB, in nW. The cell's figure is the mean over its states, as cell_leakage_power is.

## tt_025C_1v80

One junction across the full supply carries 0.00324 nW through the default gmin at this corner.

| Cell | State | Liberty | Default gmin | Small gmin | Share of the Liberty's figure that is gmin |
|---|---|---|---|---|---|
| pesto_inv_1 | !A | 0.00345 | 0.00344 | 0.00020 | 94 % |
| pesto_inv_1 | A | 0.00595 | 0.00595 | 0.00271 | 54 % |
| pesto_inv_1 | mean | 0.00470 | 0.00470 | 0.00146 | 69 % |
| pesto_mux2i_1 | !A0&!A1&!S | 0.02525 | 0.02525 | 0.00581 | 77 % |
| pesto_mux2i_1 | !A0&!A1&S | 0.02775 | 0.02775 | 0.00831 | 70 % |
| pesto_mux2i_1 | !A0&A1&!S | 0.01931 | 0.01931 | 0.00311 | 84 % |
| pesto_mux2i_1 | !A0&A1&S | 0.01784 | 0.01784 | 0.00812 | 54 % |
| pesto_mux2i_1 | A0&!A1&!S | 0.01533 | 0.01533 | 0.00561 | 63 % |
| pesto_mux2i_1 | A0&!A1&S | 0.02181 | 0.02181 | 0.00561 | 74 % |
| pesto_mux2i_1 | A0&A1&!S | 0.00939 | 0.00939 | 0.00291 | 69 % |
| pesto_mux2i_1 | A0&A1&S | 0.01190 | 0.01190 | 0.00542 | 54 % |
| pesto_mux2i_1 | mean | 0.01857 | 0.01857 | 0.00561 | 70 % |
| pesto_einv_1 | !A&!TE | 0.00496 | 0.00496 | 0.00011 | 98 % |
| pesto_einv_1 | !A&TE | 0.01564 | 0.01564 | 0.00421 | 73 % |
| pesto_einv_1 | A&!TE | 0.00498 | 0.00498 | 0.00016 | 97 % |
| pesto_einv_1 | A&TE | 0.01534 | 0.01534 | 0.00418 | 73 % |
| pesto_einv_1 | mean | 0.01023 | 0.01023 | 0.00216 | 79 % |
| pesto_einvtg_1 | !A&!TE | 0.01160 | 0.01160 | 0.00026 | 98 % |
| pesto_einvtg_1 | !A&TE | 0.01722 | 0.01722 | 0.00426 | 75 % |
| pesto_einvtg_1 | A&!TE | 0.01684 | 0.01684 | 0.00551 | 67 % |
| pesto_einvtg_1 | A&TE | 0.01972 | 0.01972 | 0.00676 | 66 % |
| pesto_einvtg_1 | mean | 0.01635 | 0.01635 | 0.00420 | 74 % |

## ss_100C_1v60

One junction across the full supply carries 0.00256 nW through the default gmin at this corner.

| Cell | State | Liberty | Default gmin | Small gmin | Share of the Liberty's figure that is gmin |
|---|---|---|---|---|---|
| pesto_inv_1 | !A | 0.00932 | 0.00932 | 0.00676 | 27 % |
| pesto_inv_1 | A | 0.00649 | 0.00649 | 0.00393 | 39 % |
| pesto_inv_1 | mean | 0.00791 | 0.00791 | 0.00535 | 32 % |
| pesto_mux2i_1 | !A0&!A1&!S | 0.03647 | 0.03647 | 0.02111 | 42 % |
| pesto_mux2i_1 | !A0&!A1&S | 0.03364 | 0.03364 | 0.01828 | 46 % |
| pesto_mux2i_1 | !A0&A1&!S | 0.03067 | 0.03067 | 0.01787 | 42 % |
| pesto_mux2i_1 | !A0&A1&S | 0.01878 | 0.01878 | 0.01110 | 41 % |
| pesto_mux2i_1 | A0&!A1&!S | 0.02161 | 0.02161 | 0.01393 | 36 % |
| pesto_mux2i_1 | A0&!A1&S | 0.02784 | 0.02784 | 0.01504 | 46 % |
| pesto_mux2i_1 | A0&A1&!S | 0.01581 | 0.01581 | 0.01069 | 32 % |
| pesto_mux2i_1 | A0&A1&S | 0.01298 | 0.01298 | 0.00786 | 39 % |
| pesto_mux2i_1 | mean | 0.02473 | 0.02473 | 0.01449 | 41 % |
| pesto_einv_1 | !A&!TE | 0.00974 | 0.00974 | 0.00558 | 43 % |
| pesto_einv_1 | !A&TE | 0.02047 | 0.02047 | 0.01130 | 45 % |
| pesto_einv_1 | A&!TE | 0.01023 | 0.01023 | 0.00553 | 46 % |
| pesto_einv_1 | A&TE | 0.01890 | 0.01890 | 0.00987 | 48 % |
| pesto_einv_1 | mean | 0.01483 | 0.01483 | 0.00807 | 46 % |
| pesto_einvtg_1 | !A&!TE | 0.01964 | 0.01964 | 0.01022 | 48 % |
| pesto_einvtg_1 | !A&TE | 0.02149 | 0.02149 | 0.01125 | 48 % |
| pesto_einvtg_1 | A&!TE | 0.02122 | 0.02122 | 0.01194 | 44 % |
| pesto_einvtg_1 | A&TE | 0.02273 | 0.02273 | 0.01249 | 45 % |
| pesto_einvtg_1 | mean | 0.02127 | 0.02127 | 0.01147 | 46 % |

