Design review findings
======================

The plan of this oscillator was reviewed before design work began, a second
reading of the plan added two cases, and a review of the first landed circuit
added nine more (findings 14 to 22). This table keeps each finding with the run
that answers it and that run's result. Unless a row says otherwise, figures come
from the extracted core (vco_core drawn by ``layout/vco_core.py``, extracted and
with its fingers merged) inside the schematic of the rest, in the ``signoff run``
of ``signoff/haulo.toml`` that ``make test`` makes, on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - Varactor sized per side, so the two sides in series gave half the
       change and band 00 missed the varactor's least capacitance
     - serious
     - Sized by its differential change, 140 fF, and its least capacitance
       counted in band 00
     - varactor_cv (block run, schematic): 139 fF of large-signal change,
       208 to 69 fF, at typical. c_fixed's comment names the count
   * - 2
     - gm margin budgeted at 2.0 with losses left out (slow, 1.62 V, 85 C,
       band 11 low end)
     - serious
     - 320 ohm tail, 120 um pair (60 um at first), every loss counted
     - gm_margin, 30 samples at both slow corners, rails included: least 2.58,
       at ss_085C_1v62 sample 2; met. See also 16
   * - 3
     - KVCO peak near 296 MHz/V with one varactor bias
     - serious
     - Three AC-coupled segments a side on taps about 0.4 V apart
     - tuning at every corner: largest 164.7 MHz/V, at ss_n40C_1v62; met.
       At the crossings (runs/crossings.md) the largest is 190 MHz/V, at the
       crossing of slow devices with low res and cap at 1.62 V and -40 C
   * - 4
     - Thin-oxide overstress in varactors and off band switches
     - serious
     - AC-coupled varactor gates on their own taps, off switches biased at
       about 1.0 V
     - startup prints stress_v: 2.03 V at typical and 2.38 V at ff_n40C_1v98,
       both on varactor segment 3's gate, above 1.95 V. Open with three
       attempts, see 15
   * - 5
     - Follower output too low for the divider at slow and cold
     - serious
     - nfet_01v8_lvt followers, divider tail from a kit mirror
     - startup prints div_tail_vds_v: 0.62 V at typical and 0.41 V at worst
       (ss_n40C_1v62 sample 26); met. See 18
   * - 6
     - Overlap near 20% with high cap at low supply
     - serious
     - 140 fF of varactor change against an 80 fF band step
     - tuning: least 24.8%, at ss_n40C_1v62; met, but the 30% stretch row is
       missed there. At the crossings the least is 29.0%, fast devices with high
       res and cap at 1.62 V and 85 C
   * - 7
     - Model without the tank's parasitic capacitance
     - serious
     - Parasitic term from block benches at each corner
     - model, every corner: the extracted core driven at code 00 and mid
       vtune gives the parasitic term (319 fF at small swing at typical), and
       the worst band agrees within 0.428%, band 11 at ff_n40C_1v98; met.
       No fault that drops the term is planted; the planted bit-1 driver
       fault moves the figure to 3.72% at typical
   * - 8
     - Monotonic row decided by measurement noise
     - serious
     - Slopes over 50 mV windows of the vtune pin's voltage, at least
       20 MHz/V at both ends
     - tests/test_tuning.py: the known chirp returns its slope within 1% and
       the flat noisy trace stays above -1 MHz/V. tuning: least 3.97 MHz/V,
       band 11 at ss_n40C_1v62, so the top end is below the 20 MHz/V aim;
       open, see 21
   * - 9
     - Noise seed variance 3 dB off
     - minor
     - trrandom current with variance 2kT / (Rp TS)
     - benches/fixture.inc, used by every whole-circuit bench
   * - 10
     - var_bias tap noise counts at the full KVCO
     - serious
     - 200 uA string; the 0.25 pF bypasses only hold the taps against the
       swing, and do nothing at 1 MHz
     - phase_noise prints the taps' FM part beside the total: taps -120.5
       dBc/Hz against a total of -113.5 at typical, band 00 at its steepest
       point
   * - 11
     - Tuning curve skewed by the loop filter's lag
     - minor
     - Frequency read against the vtune pin's own voltage
     - scripts/tuning.py reads v(vtune); its chirp test models the 10 kohm
       and 5 pF lag
   * - 12
     - Successive approximation rounds to a band that cannot reach the
       target: the band step is 50 to 76% of the band width, and only half a
       width lies on one side of the midpoint
     - serious
     - After the search, count the two bands either side of the target and
       keep the nearer, with the split a quarter of the way up from the lower
       band's count, since mid vtune sits near the top of each band; the
       bench checks that the target lies inside the chosen band at each
       corner
     - band_select, around the model with each corner's parameters: 273
       targets inside the union and 32 outside, no failure. With an even
       split between the two counts, 4 targets at ss_n40C_1v62 chose a band
       whose top lay 1 to 2 MHz below them, because mid vtune sits near the
       top of each band. The compare now moves to the upper band a quarter of
       the way up from the lower band's count (see the failures notes). The
       least margin of a band switch inside its overlap is 8.2 MHz, at
       ff_085C_1v98, about one count. The planted wrong-bit fault gives 258
       failures
   * - 13
     - Rows not tied to the extracted core: with 40 fF of wiring, band 00 at
       slow, high cap and 1.62 V falls below 2.50 GHz, which a schematic
       without wiring would pass
     - serious
     - Every haulo bench instantiates the core extracted in the same CI run
       and fails if it is absent; schematic runs keep estimated wire loads
     - Every haulo bench simulates build/extracted/vco_core.merged.spice,
       which ``make layout`` makes in the same run; each run's cells.spice
       names it as "vco_core, extracted by the project". The inductor, rails,
       buffer and bench-side divider keep their estimated wire loads
   * - 14
     - Bias taps start at vdd and settle about 80 ns after en, so the off
       switch and the varactors see their worst stress while the swing grows
     - serious
     - var_bias switched at its top, so the taps rest at vss, bypasses of
       0.25 pF, and the tail enabled about 40 ns after the taps
     - startup prints the stress of the first 30 ns after each en edge apart
       from the steady figure: steady less start-up is at least 0.028 V, at
       ss_n40C_1v62 sample 22 (scripts/goal_figures.py in ``make signoff``);
       freq_settle_ns 108 at typical and 125 at worst (ss_085C_1v62 sample 9)
   * - 15
     - Steady thin-oxide stress above 1.95 V on the top varactor segment and
       the off switches
     - serious
     - vboff at half of vdd for the off switches; segment 3 tried three ways
       (see the failures notes)
     - startup, with band 00 at vtune 0.2 V, by class at ff_n40C_1v98: pair
       1.76, varactor 2.38, band switch 1.79, logic 1.24 and buffer 1.955 V.
       The switches now hold; the varactor and the buffer's sink drain do
       not. Open, pending ``haulo:goals:startup.stress_v``
   * - 16
     - gm margin leaves out the tank rails' resistance
     - serious
     - Rails on metal 5 and 4 counted from their squares in cells/tank_rails.spice
       (0.146 ohm a side) before and after drawing; pair 120 um at L 0.18 for
       gm at the same current
     - gm_margin, both slow corners, 30 samples, rails in: least 2.58. The
       drawn core alone with the inductor's lumped model, core_gm_margin in
       ``signoff run signoff/vco_core.toml``: least 2.57, at ss_085C_1v62
       sample 2
   * - 17
     - Supply pushing of about -113 MHz/V through the bias string
     - serious
     - Stated in the datasheet with a supply-noise budget
     - make record, tuning curves at 1.62, 1.8 and 1.98 V at tt
       (runs/pushing.md): pushing from -62 to -183 MHz/V, steepest in band 00
       at vtune 0.9 V. Supply noise of 24 nV/rtHz at 1 MHz alone gives
       -110 dBc/Hz, and 1 mV of ripple at 1 MHz gives spurs at -21 dBc
   * - 18
     - Divider input pair starved at slow and cold
     - serious
     - cml_div_load's pair AC-coupled in nfet_01v8_lvt with its own gate bias
     - startup's div_tail_vds_v, every corner and sample: least 0.41 V at
       ss_n40C_1v62 sample 26, against the 0.2 V goal
   * - 19
     - Bench probes of the pair's gm do not survive extraction
     - serious
     - scripts/pair_gm.py finds the pair in ngspice's device listing by its
       connections (gate on one tank node, drain on the other, source on the
       tail) and sums every finger
     - gm_margin and phase_noise run on the extracted core, whose devices are
       renumbered X0 to X51; tests/test_pair_gm.py finds a pair among decoys
   * - 20
     - Phase noise read at three fixed points misses the steepest one
     - serious
     - Each band at its steepest small-signal KVCO, and both ends of vtune
     - phase_noise: worst -112.84 dBc/Hz at ss_085C_1v62, -113.47 at typical
       (band 00 at 221 MHz/V), with the Leeson, FM and tap parts printed beside
       each total
   * - 21
     - KVCO falls to a few MHz/V at the top of vtune
     - moderate
     - As 15; tuning prints the least and largest slope of each band
     - tuning, band 11: 3.97 MHz/V at ss_n40C_1v62, 18.2 at ss_085C_1v62 and
       18.9 at typical. Open, pending ``haulo:goals:tuning.kvco_min_mhz_v``
   * - 22
     - Coverage at the crossings of passives against transistors has about 2%
       to spare
     - serious
     - The lock's fifth corner ff_085C_1v98; c_fixed set again from the
       extracted core, to 11.0 um halves, centred between the two ends
     - Top of band 00: 2.5369 GHz at ff_085C_1v98, 1.5% clear of 2.50 GHz
       (2.5503 at the crossing of fast devices with high res and cap). Bottom
       of band 11: 2.3475 GHz at the crossing of slow devices with low res and
       cap at 1.62 V and -40 C, 1.4% clear of 2.38 GHz. Every row holds at
       the five crossings (``make crossings``, runs/crossings.md); the stress
       and end-slope goals miss there as at the corners
