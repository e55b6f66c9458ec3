# End slope, attempt 2: segment 3 in an isolated p-well

The change: segment 3's devices in an isolated p-well with their body on vtune,
and vb3 at 0.70 to 0.75 of vdd, so that the body effect no longer raises the
segment's threshold at the top of vtune.

The runs: tuning; which corners and netlists were run was not kept beyond the
figure below.

| Figure | Before | Attempt 2 | Limit |
|---|---|---|---|
| Slope at the top of vtune, MHz/V | 3.97 (ss_n40C_1v62) | -31 to -49 | at least 0 (locked row monotonic), at least 20 (own row end_slope) |

The result: with body and channel both on vtune the C-V rises again in
depletion, and the slope at the top of vtune turned negative, so the change was
reverted. This record was written from the figures kept in the design failure
notes (Varactor gate stress above 1.95 V) when the attempt was run; the run's
folder was not kept.
