# Mismatch, range A

Written by an earlier run of mc/run.sh.

| row | run | verdict | figure |
|---|---|---|---|
| mc_ota1_stability | stability_ss_cold | not measured | 1 of 10 runs gave no value: at ss_cold sample 10, ngspice: op simulation(s) aborted |
| offset | offset_tt | met | 1.637597 mV (at most 3) at tt, sigma of 100 samples |
| offset_int2 | offset_tt | met | 0.00138811 mV (at most 0.3) at tt, sigma of 100 samples |
| ripple | ripple_ff_hot | met | 63.032 dB (at least 46) at ff_hot sample 7; 10 values from 63.032 to 86.994 |

| run | commit | date |
|---|---|---|
| stability_ss_cold | 8332be5 | 2026-12-25 |
| offset_tt | 6c6f896 | 2026-12-24 |
| ripple_ff_hot | 8332be5 | 2026-12-25 |
