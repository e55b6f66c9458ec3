Design failures
===============

Each entry gives what failed, its cause and its fix. Entries still open are also
rows of ``signoff/pending``.

Noise seed stalled the transient
--------------------------------
Every whole-circuit transient stopped at 0.5 ns with "Timestep too small" on the
band pin's source. The trrandom seed sets a breakpoint at every step, and those
fell on the pin edges' own breakpoints. The seed now starts half a step late
(``benches/fixture.inc``).

Pins jumped at the start of a transient
---------------------------------------
With a DC level beside the PWL, ngspice solved the operating point at the DC
level and then stepped to the PWL's first value at t = 0. The pins now have one
PWL whose first level is set by ``pins_set``: benches that need the enabled bias
point (gm_margin, phase_noise) hold the pins at their levels from t = 0, and the
others start low and give en a real edge.

Single-point .noise has no integrated plot
------------------------------------------
In phase_noise, ``setplot previous`` after a one-frequency ``.noise`` moved to
the previous analysis, and the node density read as missing. A one-point sweep
makes one plot only, so the density is read from the current plot.

Buffer reference starved by its enable switch
---------------------------------------------
An nfet pass switch at the top of the buffer's reference resistor dropped about
0.35 V and starved the mirror. It is now a pfet_01v8 gated by the inverted en.

Buffer outputs drifted while disabled
-------------------------------------
With en low the followers kept charging outp and outn for microseconds, and the
off current read about 300 nA. Two small pfets now hold both outputs at vdd
while en is low.

Band bias pfet too weak at slow and cold
----------------------------------------
The bias inverters run from the 1.0 V off-state tap. At ss and -40 C a 2 um
pfet_01v8 gave 8.5 uA, and the bias net had not settled 69 ns after a clear.
The pfets are 16 um (bit 0) and 32 um (bit 1) with their well on vboff, and
settle to 1% in 45 ns at ss_n40C_1v62.

Divider tail headroom at slow and cold (open)
---------------------------------------------
At ss_n40C_1v62 the divider's tail device keeps only 0.094 V of Vds
(out_buf_drive run), against an aim of 0.2 V. The follower output common mode
is 0.88 V and the divider pair's own Vgs is 0.78 V at the crossing. Wider
followers and a body tied to the source gained only tens of mV. The divider's
input pair is fixed as nfet_01v8 by the plan, so the fix (lvt input pair or AC
coupling) is a change of the bench-side load and is listed.

Flat top of the varactor at slow and cold (open)
------------------------------------------------
At ss_n40C_1v62 the large-signal C-V stops falling above about 1.25 V of vtune
(varactor_cv run: last step 0.02 of the mean). The top tap cannot rise above
vdd, and a cold slow device with body effect needs its gate about 0.8 V above
vtune to invert. Candidate fix: segment 3 in an isolated p-well with its body on
vtune.

Varactor gate stress above 1.95 V (open)
----------------------------------------
Segment 3's gate sits near vdd for the top-end slope, so at vtune = 0.2 V with
the swing on top it reaches 1.98 V at tt_027C_1v80 and 2.26 V at ff_n40C_1v98
(varactor_cv run). Lowering the tap trades stress for a flatter top.
