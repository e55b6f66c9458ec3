# End slope, attempt 1: lower taps

The change: var_bias's taps moved down, vb1 to 0.40, vb2 to 0.56 and vb3 to 0.72 of
vdd, so that segment 3's transition ends lower in vtune and its gate sits lower.

The runs: startup at ff_n40C_1v98 and tuning at ss_n40C_1v62. Whether each ran
on the schematic or the extracted core was not kept.

| Figure | Before | Attempt 1 | Limit |
|---|---|---|---|
| Varactor stress at ff_n40C_1v98, V | 2.38 | 1.92 | at most 1.95 (own row stress) |
| Least overlap at ss_n40C_1v62, % | 24.8 | 5 | at least 20 (locked row overlap) |
| Least slope at ss_n40C_1v62, MHz/V | 3.97 | -0.45 | at least 0 (locked row monotonic), at least 20 (own row end_slope) |

The result: the locked overlap and monotonic rows failed, so the change was
reverted. This record was written from the figures kept in the design failure
notes (Varactor gate stress above 1.95 V) when the attempt was run; the run's
folder was not kept.
