Design review findings
======================

The plan of this oscillator was reviewed before design work began, a second
reading of the plan added two cases, a review of the first landed circuit added
nine more (findings 14 to 22), and a review after the specification was built
added six (23 to 28). Rows C1 and on come from checks of the built macro and
its documents outside those reviews. This table keeps each finding with the run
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
     - gm_margin, 30 samples at both slow corners, rails and supply paths
       included: least 2.675, at ss_085C_1v62 sample 22; met. See also 16
   * - 3
     - KVCO peak near 296 MHz/V with one varactor bias
     - serious
     - Three AC-coupled segments a side on taps about 0.4 V apart
     - tuning at every corner: largest 143.2 MHz/V, at ff_n40C_1v98; met.
       At the crossings (runs/crossings.md) the largest is 176.2 MHz/V, at
       the crossing of slow devices with low res and cap at 1.62 V and -40 C
   * - 4
     - Thin-oxide overstress in varactors and off band switches
     - serious
     - AC-coupled varactor gates on their own taps, off switches biased at
       about 1.0 V
     - startup prints stress_v: 2.03 V at typical and 2.40 V at ff_n40C_1v98,
       both on varactor segment 3's gate, above 1.95 V. Open with three
       attempts, see 15
   * - 5
     - Follower output too low for the divider at slow and cold
     - serious
     - nfet_01v8_lvt followers, divider tail from a kit mirror
     - startup prints div_tail_vds_v: 0.62 V at typical and 0.47 V at worst
       (ss_n40C_1v62 sample 1); met. See 18
   * - 6
     - Overlap near 20% with high cap at low supply
     - serious
     - 140 fF of varactor change against the band step, whose units went
       from 9.3 to 8.5 um with the ten-leg tail
     - tuning: least 26.1%, at ss_n40C_1v62; met, but the 30% stretch row is
       missed there. At the crossings the least is 34.6%,
       fast devices with high res and cap at 1.62 V and 85 C. With the
       ten-leg tail and 9.3 um band units it fell to 11.6%, see 24
   * - 7
     - Model without the tank's parasitic capacitance
     - serious
     - Parasitic term from block benches at each corner
     - model, every corner: the extracted core driven at code 00 and mid
       vtune gives the parasitic term, and the worst band agrees within
       0.271%, band 01 at ff_085C_1v98; met. No fault that drops the term is
       planted. The planted bit-1 driver fault moved the figure to 2.97 to
       3.78% over the corners when it was aimed at model_agreement (signoff
       run of 2026-12-25). It is now aimed at the own row band_order, whose
       gm_margin bench takes seconds a corner: with the patch the least band
       step is -76.3 MHz at typical and -76.5 MHz at ff_n40C_1v98, against at
       least 20 (gm_margin with the patch applied). See 26
   * - 8
     - Monotonic row decided by measurement noise
     - serious
     - Slopes over 50 mV windows of the vtune pin's voltage, at least
       20 MHz/V at both ends
     - tests/test_tuning.py: the known chirp returns its slope within 1% and
       the flat noisy trace stays above -1 MHz/V. tuning: least 13.8 MHz/V,
       band 00 at ss_n40C_1v62, so the top end is below the 20 MHz/V of the
       own row end_slope; out of reach, see 21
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
     - phase_noise prints the taps' FM part beside the total: taps -124.7
       dBc/Hz against a cycle-averaged total of -118.3 at typical, band 00 at
       its steepest point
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
       least margin of a band switch inside its overlap was then 8.2 MHz, at
       ff_085C_1v98, about one count; see 25 for the finer count and the
       splits that replace it. The planted wrong-bit fault gives 3961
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
       from the steady figure: steady less start-up is at least 0.022 V, at
       ss_085C_1v62 sample 22 (the own rows stress_start_margin and
       stress_start_margin_mismatch); freq_settle_ns 100.6 at typical and
       117.1 at worst (ss_085C_1v62 sample 27)
   * - 15
     - Steady thin-oxide stress above 1.95 V on the top varactor segment and
       the off switches
     - serious
     - vboff at half of vdd for the off switches; segment 3 tried three ways
       (see the failures notes)
     - startup, with band 00 at vtune 0.2 V, by class at ff_n40C_1v98: pair
       1.75, varactor 2.40, band switch 1.79, logic 1.25 and buffer 1.959 V.
       The switches now hold; the varactor and the buffer's sink drain do
       not. Open, pending ``haulo:spec:stress``
   * - 16
     - gm margin leaves out the tank rails' resistance
     - serious
     - Rails on metal 5 and 4 counted from their squares in cells/tank_rails.spice
       (0.146 ohm a side) before and after drawing; pair 120 um at L 0.18 for
       gm at the same current
     - gm_margin, both slow corners, 30 samples, rails and supply paths in:
       least 2.675. The drawn core alone with the inductor's lumped model,
       core_gm_margin in ``signoff run signoff/vco_core.toml``: least 2.654,
       at ss_085C_1v62 sample 22. See 23
   * - 17
     - Supply pushing of about -113 MHz/V through the bias string
     - serious
     - Stated in the datasheet with a supply-noise budget
     - make record, tuning curves at 1.62, 1.8 and 1.98 V at tt
       (runs/pushing.md): pushing from -60 to -177 MHz/V, steepest in band 00
       at vtune 0.9 to 1.1 V. Supply noise of 25 nV/rtHz at 1 MHz alone gives
       -110 dBc/Hz, and 1 mV of ripple at 1 MHz gives spurs at -21 dBc. The
       model follows it, see 26
   * - 18
     - Divider input pair starved at slow and cold
     - serious
     - cml_div_load's pair AC-coupled in nfet_01v8_lvt with its own gate bias
     - startup's div_tail_vds_v, every corner and sample: least 0.47 V at
       ss_n40C_1v62 sample 1, against the 0.2 V of the own row div_headroom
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
     - phase_noise: worst cycle-averaged estimate -116.52 dBc/Hz at
       ss_085C_1v62 (band 11 at its steepest point), -118.28 at typical (band
       00 at 213 MHz/V small-signal, 135 large-signal), with the Leeson, FM
       and tap parts printed beside each total. See 27
   * - 21
     - KVCO falls to a few MHz/V at the top of vtune
     - moderate
     - As 15; tuning prints the least and largest slope of each band
     - tuning: 13.8 MHz/V at the top of band 00 at ss_n40C_1v62, at least
       21.7 at every other corner. Out of reach with this topology (the
       analysis and three attempts' records in runs/end_slope/), pending
       ``haulo:spec:end_slope``
   * - 22
     - Coverage at the crossings of passives against transistors has about 2%
       to spare
     - serious
     - The lock's fifth corner ff_085C_1v98; c_fixed set again from the
       extracted core, to 11.0 um halves, centred between the two ends, and
       to 11.25 um with the 8.5 um band units (see 24)
     - Top of band 00: 2.5089 GHz at ff_085C_1v98, 0.4% clear of 2.50 GHz.
       Bottom of band 11: 2.3673 GHz at the crossing of slow devices with low
       res and cap at 1.62 V and -40 C, 0.5% clear of 2.38 GHz (tuning runs,
       extracted core). The smaller band step narrowed both margins from 1.5%
       and 1.4%. Every row but stress holds at the five crossings
       (``make crossings``, runs/crossings.md); stress misses there as at
       the corners, 2.28 V at typical devices and 1.98 V
   * - 23
     - All the core's current returns through one via2 and 87 um of 0.4 um
       metal 3 and 2, about 13 ohm that capacitance-only extraction hides
       (the review's reading of the earlier layout, not run again here)
     - serious
     - A vss pin of metal 4 and 5 straight under the tail switch and a vdd
       pin of metal 3 to 5 on the bias string's rail, with via arrays; every supply wire sized for its current, and
       the paths' resistance (vdd 0.13 ohm, vss 0.25 ohm) counted from the
       squares into cells/supply_rails.spice beside the tank rails
     - layout/vco_core.py lists each supply path with its width, current and
       squares; the vss pin is 75.6 um by 4 um. gm_margin, 30 samples at both
       slow corners: least 2.675 (the own row gm_margin_design, at least 2.4).
       core_gm_margin in ``signoff run signoff/vco_core.toml``: least 2.654, at
       ss_085C_1v62 sample 22
   * - 24
     - Two 5.73 um tail legs at 0.41 mA/um while oscillating at ff_n40C_1v98,
       four times the kit's preferred density (the review's reading of the
       earlier layout, not run again here)
     - serious
     - Ten 5.73 um legs, 57.3 um in all, in one row with a shorted dummy at
       each end, common-centroid; band units narrowed to 8.5 um and c_fixed
       widened to 11.25 um halves, because the legs' 217 fF on the tail node
       cost overlap (see the failures notes)
     - startup prints the tail current while oscillating: 4.56 mA average
       and 4.71 mA RMS at ff_n40C_1v98, 0.080 and 0.082 mA/um. The tail node's
       capacitance is in every bench on the extraction: tuning, least overlap
       26.1% at ss_n40C_1v62; phase_noise -118.28 dBc/Hz at typical
   * - 25
     - Band selection keeps about one 8 MHz count of margin and states no
       hold tolerance for vtune
     - serious
     - WINDOW 512, 1 MHz a count; each band pair's switch at its own fraction
       of the way between the two counts (17, 14 and 11 of 32), placed at the
       centre of the overlap at the five corners' model parameters
     - band_select, around the model at every corner's parameters, vtune held
       at its midpoint and 50 mV either side: no failure in 5397 checks, least
       margin 5.04 counts at ss_085C_1v62 50 mV low (the own row
       band_select_margin). With one split of 9/32 for every pair the same
       sweep gave 30 failures and -6.55 counts. Hold tolerance 90 mV either
       side with a count to spare, 100 mV below with none
       (runs/band_hold.md); search 48.84 us. band_select_flow: setup 0.611 ns, hold 0.141 ns,
       no routing violation
   * - 26
     - The model scales the whole varactor with vdd, so its pushing and its
       KVCO away from mid vtune are off by up to 30%
     - serious
     - Each varactor segment tabulated against its own tap, a fixed fraction
       of vdd, from the block run at the corner; the core's shift in place
       along each band's tuning range and at the other supplies, read in
       three passes
     - model, every corner: largest KVCO error 9.31% at ss_n40C_1v62 (seven
       vtune points of every band; the own row model_kvco, at most 10) and
       largest pushing error 12.75% at ss_085C_1v62 (1.62 to 1.98 V at vtune
       0.9 V, bands 00 and 11; model_pushing, at most 20). model_agreement
       worst 0.271%. With one pass the KVCO error was 25.5% at ss_n40C_1v62
   * - 27
     - Phase noise takes the pair's noise at the balanced point and the FM
       term's KVCO small-signal, so it reads about 5 dB high
     - serious
     - F averaged over the cycle from .noise at 37 points of the swing, the
       tank held at A cos theta by DC feeds open at the carrier, weighted by
       sin^2 theta; the FM term's slope from the oscillator's own transient
     - phase_noise: cycle-averaged -118.28 dBc/Hz at typical and -116.52 at
       ss_085C_1v62 (band 11 at its steepest point); the balanced-point
       bound -113.74 at typical. A hand class-B figure for band 11 at vtune
       0.2 V gives -124.4 to -122.6 dBc/Hz for gamma from 1 to 2, against the
       script's cycle-averaged Leeson term of -123.9 (datasheet, Phase noise)
   * - 28
     - The project's bounds on bench figures are judged by a hand-written
       script
     - serious
     - Each bound is an own [[spec]] row in signoff/haulo.toml; the script,
       its tests and its step are gone
     - ``signoff run signoff/haulo.toml`` judges stress, stress_start_margin,
       div_headroom, freq_settle, band_settle, band_swing and end_slope at
       every corner, the five start-up rows after stress again over 30
       samples at both slow corners, and band_order, gm_margin_design,
       band_select_margin, model_kvco and model_pushing; the goals group has
       no [[goal]] to judge. stress stays open and end_slope stands as out of
       reach (see the failures notes)
   * - C1
     - Joining wires inside haulo_macro left out of every haulo bench; top
       of band 00 2.4975 GHz at ff_085C_1v98
     - minor
     - c_fixed halves 11.25 to 11.15 um
     - macro_f_high_ff_hot (tuning, extracted macro): 2.5108 GHz
   * - C2
     - Band kept after a temperature change can miss a target near its
       edge; the datasheet did not say so
     - minor
     - Datasheet, Band selection: search again after the temperature moves
     - none, documents only
