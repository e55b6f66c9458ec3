# Band selection's hold tolerance

Written by `make hold` from the run below: the band_select bench around the model with each corner's parameters, vtune held at each offset from its midpoint. Its summary lines are kept, failures too; every target's line is in its log.

```
python3 scripts/band_select_bench.py --offsets=-110,-100,-90,-80,80,90,100,110 --jobs 2 --out build/hold
```

```
vtune -110 mV: 1 failed, least margin -1.00 counts at ss_085C_1v62
vtune -100 mV: 0 failed, least margin 0.04 counts at ss_085C_1v62
vtune -90 mV: 0 failed, least margin 1.00 counts at ss_085C_1v62
vtune -80 mV: 0 failed, least margin 2.04 counts at ss_085C_1v62
vtune +80 mV: 0 failed, least margin 5.92 counts at ss_n40C_1v62
vtune +90 mV: 0 failed, least margin 4.92 counts at ss_n40C_1v62
vtune +100 mV: 0 failed, least margin 2.92 counts at ss_n40C_1v62
vtune +110 mV: 0 failed, least margin 2.92 counts at ss_n40C_1v62
least margin -1.00 counts at ss_085C_1v62, vtune -110 mV
longest search 1563 cycles, 48.84 us
checks = 14392
failures = 1
margin_counts = -1.00
exit status 0
```
