# Block sweep

Both routed blocks at three core sizes, one flow a row, written by `make block-sweep` from
build/block_sweep/DESIGN_SIZE/figures.txt with NUM_CORES=2.

| Block | CORE_UTILIZATION | Core area (um2) | Utilisation (%) | Signal wire (um) | met1 (um) | S nets' wire (um) | S nets' half-perimeter (um) | Signal vias | First-iteration violations | Iterations | Final violations | tt setup slack (ns) | Flow time (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pesto_block | 40 | 1745.4 | 62.9 | 1070.9 | 424.9 | 142.8 | 83.6 | 485 | 0 | 1 | 0 | 2.731 | 69 |
| pesto_block | 48 | 1488.9 | 71.9 | 1046.2 | 431.4 | 147.2 | 74.2 | 479 | 4 | 2 | 0 | 2.728 | 67 |
| pesto_block | 57 | 1268.7 | 84.3 | 1071.8 | 413.7 | 138.5 | 74.5 | 482 | 2 | 3 | 0 | 2.743 | 75 |
| pesto_block_kit | 40 | 1745.4 | 61.7 | 894.0 | 468.7 | 127.8 | 86.6 | 427 | 3 | 5 | 0 | 2.743 | 71 |
| pesto_block_kit | 48 | 1488.9 | 70.7 | 819.0 | 397.0 | 117.7 | 82.5 | 441 | 1 | 3 | 0 | 2.758 | 63 |
| pesto_block_kit | 57 | 1268.7 | 83.9 | 1061.7 | 442.4 | 86.8 | 68.6 | 454 | 1 | 2 | 0 | 2.731 | 71 |

| Block | Runs | Median signal wire (um) |
| --- | --- | --- |
| pesto_block | 3 | 1070.9 |
| pesto_block_kit | 3 | 894.0 |
