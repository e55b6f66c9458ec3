Design review findings
======================

The plan of this oscillator was reviewed before design work began, and a second
reading of the plan added two cases. This table keeps each finding with the run
that answers it and that run's result. Figures come from the schematic with
estimated wire loads, in the ``signoff run`` of ``signoff/haulo.toml`` named in
the README, unless a row says otherwise.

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
     - varactor_cv: 139 fF of large-signal change, 208 to 69 fF, at typical (block run, varactor_cv). c_fixed's comment names the count
   * - 2
     - gm margin budgeted at 2.0 with losses left out (slow, 1.62 V, 85 C,
       band 11 low end)
     - serious
     - 320 ohm tail, 60 um pair, every loss counted
     - gm_margin, 30 samples at both slow corners: least 2.14, at ss_085C_1v62; met
   * - 3
     - KVCO peak near 296 MHz/V with one varactor bias
     - serious
     - Three AC-coupled segments a side on taps about 0.4 V apart
     - tuning at every corner: largest 203 MHz/V, at ss_n40C_1v62; met. The crossing of slow devices
       with low cap at 1.62 V and -40 C is not run yet (pending ``crossings``)
   * - 4
     - Thin-oxide overstress in varactors and off band switches
     - serious
     - AC-coupled varactor gates on their own taps, off switches biased at
       about 1.0 V
     - startup prints stress_v: 2.02 V at typical and 2.70 V at ff_n40C_1v98, above 1.95 V. Open, see the failures notes
   * - 5
     - Follower output too low for the divider at slow and cold
     - serious
     - nfet_01v8_lvt followers, divider tail from a kit mirror
     - startup prints div_tail_vds_v: 0.29 V at typical, 0.079 V at ss_n40C_1v62, below the 0.2 V aim; open
   * - 6
     - Overlap near 20% with high cap at low supply
     - serious
     - 140 fF of varactor change against an 80 fF band step
     - tuning: least 30.9%, at ss_n40C_1v62; met. The ff crossing with high cap is not run yet
   * - 7
     - Model without the tank's parasitic capacitance
     - serious
     - Parasitic term from block benches at each corner
     - Waits for the model (pending ``model``)
   * - 8
     - Monotonic row decided by measurement noise
     - serious
     - Slopes over 50 mV windows of the vtune pin's voltage, at least
       20 MHz/V at both ends
     - tests/test_tuning.py: the known chirp returns its slope within 1% and
       the flat noisy trace stays above -1 MHz/V. tuning: least 2.8 MHz/V at ss_n40C_1v62, so the top end is below the 20 MHz/V aim; open
   * - 9
     - Noise seed variance 3 dB off
     - minor
     - trrandom current with variance 2kT / (Rp TS)
     - benches/fixture.inc, used by every whole-circuit bench
   * - 10
     - var_bias tap noise counts at the full KVCO
     - serious
     - 200 uA string, each tap bypassed by 2 pF
     - phase_noise prints the taps' FM part beside the total: taps -123.3 dBc/Hz against a total of -115.9 at typical, mid band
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
     - After the search, compare the counts of the two bands either side of
       the target and keep the nearer; the bench checks that the target lies
       inside the chosen band at each corner
     - Not built yet (pending ``band_select_nearest``). At typical the
       tuning run gives 2.582, 2.483, 2.394 and 2.312 GHz at mid vtune, a
       step of about 53% of the band width, so the case holds for this design
   * - 13
     - Rows not tied to the extracted core: with 40 fF of wiring, band 00 at
       slow, high cap and 1.62 V falls below 2.50 GHz, which a schematic
       without wiring would pass
     - serious
     - Every haulo bench instantiates the core extracted in the same CI run
       and fails if it is absent; schematic runs keep estimated wire loads
     - Not built yet (pending ``extracted_benches``). Every cell that is not
       drawn carries estimated wire loads now
