# ngspice logs for the cost tool tests

These are ngspice logs as signoff writes them for the supply configuration.

| File | Source | Resets | Analyses |
|------|--------|--------|----------|
| trim.txt | first 55 lines of spec/trim/tt_iload_0.0_vdd_1.55_sample_9/run.log, in which the third operating point converges by the transient fallback that optran sets | 3 | 3 |
| vref.txt | spec/vref/ff/run.log: an op, a dc sweep of temp (106 points), a dc sweep of vsupply (9 points) and an ac point | 0 | 4 |
| stopped.txt | the iq deck at ff with the include of cells.spice removed, so ngspice stops at the unknown subcircuit before any analysis | 0 | 0 |
