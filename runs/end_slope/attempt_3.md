# End slope, attempt 3: segment 3's gate biased from vtune

The change: segment 3's gate biased from vtune itself through its resistor, with
its body on vss, so that its gate never stands far above vtune.

The runs: which benches, corners and netlists were run was not kept beyond the
figures below; the device and capacitance figures are an estimate from the
measured slope.

| Figure | Before | Attempt 3 | Limit |
|---|---|---|---|
| Segment 3's stress, V | 2.03 (typical) | below 0.8 | at most 1.95 (own row stress) |
| Segment 3's capacitance slope from the body effect, fF/V | | about 5 | |
| Device for 20 MHz/V at the top of vtune | | about 200 um more, with 120 fF more fixed capacitance | |

The result: 20 MHz/V at the top would need about 200 um more varactor device and
120 fF more fixed capacitance, which pulls band 00's top at ff_085C_1v98 below
2.50 GHz (locked row f_high), so the change was reverted. This record was written
from the figures kept in the design failure notes (Varactor gate stress above
1.95 V) when the attempt was run; the run's folder was not kept.
