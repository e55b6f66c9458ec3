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

Divider starved at slow and cold
--------------------------------
At ss_n40C_1v62 the divider's tail device kept only 0.078 V of Vds, because the
follower output sat at 0.88 V against the divider pair's 0.78 V Vgs. An
nfet_01v8_lvt pair alone still left 0.156 V, since its threshold is 0.65 V there.
The divider's pair is now AC-coupled through about 130 fF with its own gate bias
at about 0.7 of its supply, which gives 0.37 V or more in every corner and sample.

Buffer bench read before the divider's gates settled
----------------------------------------------------
With the AC-coupled divider, out_buf_drive's window at 10 to 14 ns gave 0.17 V of
tail Vds and its off current was still decaying at 90 ns. The windows moved to 40
to 44 ns and 190 to 200 ns.

Pair probes cut to 20 characters
--------------------------------
ngspice's ``show`` cut device names to 20 characters, so both pair devices read
alike. ``set altshow`` prints the whole name.

Bias taps started at vdd
------------------------
The var_bias string was switched at its foot, so every tap rested at vdd while en
was low and fell for about 80 ns after the edge, while the oscillator started in
3 ns. The off band switch saw 2.31 V at typical and 2.70 V at ff_n40C_1v98. The
string is now switched by a pfet at its top, so the taps rest at vss, the
bypasses are 0.25 pF, and the tail waits about 40 ns behind an RC of the same
res_high_po and cap_mim_m3_1 until the varactor gates have settled.

Tail stopped too hard
---------------------
When en fell, a tail switch turned off in 100 ps kicked the tank's common mode up
through the inductor, and the varactors saw 2.38 V against a steady 2.34 V at
ff_n40C_1v98. The switch now turns off through 50 kohm, in about 5 ns.

vtune pulled at the start of the tuning bench
---------------------------------------------
Once the taps started from vss, the varactor gates' charge pulled vtune through the
bench's 10 kohm for about 300 ns after an en edge. The tuning bench now holds its
pins from t = 0 and settles 250 ns before its ramp.

Tank ripple aliased onto vtune
------------------------------
On the extracted core the vtune pin carries a ripple of about 6 mV at twice the
tank frequency. The tuning script sampled the pin at each period's middle, where
that ripple has a fixed phase, so the pin read 6 mV off and the range check failed.
The script now takes the pin's mean over each period.

Noise seed stalled the startup bench again
------------------------------------------
A 40 ps seed step put breakpoints on the band pin's 0.5 ns edge and gave
"Timestep too small". The startup bench uses 50 ps, and reads frequency over
10-period windows because variable steps jitter single periods by 0.08%.

Noise seed stalled the tank before en
-------------------------------------
On the extracted core, run 3 of the startup bench (band 00, vtune 0.2 V) stopped on
"Timestep too small" at 0.575 ns at ss_085C_1v62, and so did mismatch sample 14 at
ss_n40C_1v62: both at a seed step while en was still low and the tank unbiased.
Holding the band pins from t = 0 did not help. The seed's steps now begin half a
step after the en edge, and both runs finish.

Margin lost to the tank rails
-----------------------------
With the rails' 0.29 ohm of differential series resistance counted, the margin fell
from 2.15 to 2.06 at ss_085C_1v62. The pair is now 120 um at L 0.18 a side, which
gives 14.8 mS of gm and 0.55 mS of gds there at nearly the same current, and a
least margin of 2.59 in 30 samples on the schematic.

Bands moved down with the wider pair and again with the extraction
-------------------------------------------------------------------
The wider pair added about 90 fF across the tank, and c_fixed went from 0.685 to
0.614 pF. The extracted core then added about 120 fF more (the rails over the core,
the MIM plates' overlap as Magic counts it, and the pair's wiring), which moved
every band down by about 7%. c_fixed was set again from the extracted core's
tuning runs, to 0.50 pF.

Extracted fingers slowed every bench fourfold
---------------------------------------------
Magic writes every finger as a device of its own, 187 in the core, and the startup
bench took 160 s a run at typical against 37 s on the schematic. The benches
simulate the extraction with parallel fingers merged into one device of the same
total size (scripts/merge_fingers.py), which takes 61 s and keeps every
extracted capacitor.

Inner nodes renamed by the extraction
-------------------------------------
The flat extraction names the net n of block x as x_n, so the startup and
phase_noise probes of inner nodes voided their runs until they used those names.
The two bit-1 band units are in parallel, so the extraction cannot tell their
nodes apart. The startup bench reads bit 0's nodes for them, since both bits always
switch together in its runs.

Layout: ground reached only through the substrate
-------------------------------------------------
LVS refused the core while the bias string and the drivers reached vss only
through the substrate. A metal 3 ground spine beside the tank now ties every
block's ring or rail.

Layout: via4 at a capacitor plate's edge
----------------------------------------
Via4 arrays drawn to the edge of a MIM top plate tripped Magic's capacitor contact
rule (via3.1 + 2 * via3.4) in three places. They stop a micron inside the plate.

Layout: generated cells read twice
----------------------------------
Two device keys with equal sizes got the same Magic cell, which was read into the
layout twice, and the MOSFET helpers saw four strips instead of two. Each
generated cell is read once.

Layout: pair's tail spine off centre
------------------------------------
The tail spine first ran past the bottom row's tn bus but stopped at the top row's
tp bus, so tail-to-tn was 0.76 fF more than tail-to-tp. The spine now runs to the
ring's top, and the difference is 0.36 fF.

Layout: vtune riser beside the tn plates
----------------------------------------
With the vtune riser 7 um from the varactor's tn plates, gn2 had 0.27 fF less to
vss than gp2. The riser moved 10 um out, and the halves agree within 0.01 fF.

Band selection kept a band below the target
--------------------------------------------
With the final compare split evenly between the two bands' counts, 4 targets at
ss_n40C_1v62 (2.3592, 2.3629, 2.4616 and 2.4629 GHz) chose a band whose top lay
1 to 2 MHz below them (band_select bench around the model). At mid vtune each
band's frequency sits near the top of its range, so the even split favours the
lower band too long. The compare then moved to the upper band a quarter of the
way up from the lower band's count, and no target failed at any corner; each
pair now has its own split (Band selection's single split missed on the narrower
bands, below).

Counter too slow at the slow corner
-----------------------------------
The stock flow's adder mapping built the 16-bit divider counter as a ripple of
half adders, which missed the 6.0 ns vco_div period by 1.5 ns at ss_100C_1v60.
flow/config.mk clears ADDER_MAP_FILE, so ABC maps the adder. It also gives
ABC_CLOCK_PERIOD_IN_PS, since the flow otherwise read clk_ref's 31.25 ns as
picoseconds.

Model off with frequency
------------------------
The tank's common mode resonates near twice the oscillation frequency, so the
core's capacitance moves by about 5 fF between band 00 and band 11, and the
model's first cut, which drove the core at band 00's frequency alone, did not
see it. The model bench now drives the core over frequency as well and keeps
the shift as a table.

Varactor gate stress above 1.95 V (open)
----------------------------------------
Segment 3's gate sits near vdd for the top-end slope, so at vtune = 0.2 V with the
swing on top it reaches 2.03 V at typical and 2.38 V at ff_n40C_1v98 on the
extracted core (startup runs); with the ten-leg tail and the 8.5 um band units it
is 2.033 V and 2.398 V. At ff_n40C_1v98 the buffer's current sinks also see
1.955 V from drain to source, 1.959 V then (see Buffer sinks above 1.95 V).
Three attempts, each run and reverted
(records in runs/end_slope/):

1. vb3 at 0.72 of vdd, vb1 0.40 and vb2 0.56: varactor stress 1.92 V at
   ff_n40C_1v98, but at ss_n40C_1v62 the overlap fell to 5% and the least slope
   to -0.45 MHz/V, so the locked overlap and monotonic rows failed.
2. Segment 3 in an isolated p-well with its body on vtune, vb3 at 0.70 to 0.75 of
   vdd: with body and channel on vtune the C-V rises again in depletion, and the
   slope at the top of vtune turned negative (-31 to -49 MHz/V).
3. Segment 3's gate biased from vtune itself, body on vss: stress fell below
   0.8 V, but the body effect gives about 5 fF/V, so 20 MHz/V at the top would
   need about 200 um more device and 120 fF more fixed capacitance, which would
   pull band 00's top at ff_085C_1v98 below 2.50 GHz.

A smaller swing at the fast corners (3.4 Vppd at ff_n40C_1v98) would relieve it,
which needs amplitude control. The stress stays on the pending list.

Flat top of vtune at slow and cold (out of reach)
-------------------------------------------------
The least slope at the top of vtune was 3.97 MHz/V (band 11) at ss_n40C_1v62,
18.2 MHz/V at ss_085C_1v62 and 18.9 MHz/V at typical on the extracted core (tuning
runs). With the ten-leg tail and the 8.5 um band units it is 13.79 MHz/V (band 00)
at ss_n40C_1v62, and at least 21.7 MHz/V at every other corner (tuning, signoff
run), against the 20 MHz/V the end_slope row keeps clear of noise. With the drawn
buffer and the macro's longer rails in the netlist it is 12.43 MHz/V (band 01) and
12.58 MHz/V (band 00) at ss_n40C_1v62, and at least 21.07 MHz/V at every other
corner (tuning, signoff run in CI). It has the same cause as the stress entry
above and the same three attempts.

The slope at the top of vtune comes from segment 3 alone, and that segment is
depleted there. Its source and drain sit on vtune and its body on vss, so at
ss_n40C_1v62 with vtune at 1.42 V its threshold is 0.96 V (ngspice operating point
of nfet_01v8, 6 um by 0.5 um, ss, -40 C, Vsb 1.42 V), while its gate rests at vb3,
0.18 V above vtune. Inversion would need the gate near 2.38 V, 0.76 V above vdd.
The swing lifts the gate by about 0.3 V at its peaks there, which is all the slope
that is left. A gate above vdd needs a charge pump and raises the stress that is
already open, a body on vtune turns the C-V back up (attempt 2), and a gate on vtune
costs more capacitance than band 00's top can spare (attempt 3). The plain blocks
that the specification names (nfet_01v8 inversion-mode varactors on a resistor
bias) therefore cannot reach 20 MHz/V at the top of vtune at slow and cold, and the
row stands as out of reach with its best figure.

Tail legs narrowed the tuning range at slow corners
---------------------------------------------------
The ten-leg tail (57.3 um of res_high_po, at most 0.081 mA/um) adds about 217 fF
of body capacitance at the tail node. That lowers the tail's impedance at twice the
carrier, the tank's common-mode ripple grows, and at 1.62 V the varactor's
large-signal range narrows: band tops fell 7 to 18 MHz, most in codes 01 and 10,
and the overlap fell from 24.8% to 11.6% at ss_n40C_1v62 and 14.4% at ss_085C_1v62,
below the 20% limit (tuning runs on the extracted core). The schematic alone, with
no wiring, showed 29.0% falling to 25.4%.

The band unit's capacitors went from 9.3 to 8.5 um, a 16% smaller band step
against the same varactor range, and c_fixed's halves from 11.0 to 11.25 um, to
move the bands back down. Overlap is now 26.1% at ss_n40C_1v62 and 28.9% at
ss_085C_1v62. The smaller step also narrows the coverage: the top of band 00 is
2.5089 GHz at ff_085C_1v98 and the bottom of band 11 2.3673 GHz at the crossing of
slow devices with low res and cap at 1.62 V and -40 C, 0.4% and 0.5% clear of the
ends, where the core with the two-leg tail had 1.5% and 1.4% (tuning runs on the extracted
core, all five corners and two crossings).

Model's KVCO off at slow and cold
---------------------------------
With the core's in-place shifts read in one pass, the model's largest KVCO error
was 25.5% at ss_n40C_1v62 and 19.8% at ss_085C_1v62 (model runs on the extracted
core with the ten-leg tail and the 9.3 um band units). The shifts move the model's
swing by up to a sixth, and the blocks' capacitance against swing, read at code 00
and mid vtune, changes several times faster there than the core's does in place,
so a single pass drives the core at a swing the model then leaves. The bench now
calibrates in three passes, each driving the core where the pass before left the
model and adding what is still missing. The largest KVCO error is 9.31% at
ss_n40C_1v62 and the largest pushing error 12.75% at ss_085C_1v62 (model runs,
extracted core). The model bench takes about 6.5 minutes a corner on two threads,
where one pass took about 4.

Band selection's single split missed on the narrower bands
----------------------------------------------------------
With one split for every band pair at 9/32 of the way from the lower band's held
count to the upper's, the model of the core with 8.5 um band units chose a band that
could not reach the target 30 times in the band_select sweep, and the least margin
was -6.55 counts. At the held midpoint the overlap's centre lies 0.49 to 0.62 of the
way up for bands 11 and 10 but 0.35 to 0.52 for bands 01 and 00, so no one fraction
serves all three pairs once the overlaps narrow to 26 MHz. Each pair now has its own
split, 17, 14 and 11 of 32: no failure, and a least margin of 5.04 counts over the
three held vtunes at the five corners' parameters (band_select runs).

Buffer sinks above 1.95 V
-------------------------
At ff_n40C_1v98 the buffer's current sinks saw 1.959 V from drain to source on
the output's crest (startup, extracted core), because the follower output rides
up to the tank's crest less one Vgs. Each sink now has two 5.73 um res_high_po
legs of 2 um in parallel above its drain, about 92 ohm, which drop about 70 mV at
that corner's 0.73 mA. The sinks' worst figure is 1.89 V there; at
ss_085C_1v62 the buffered swing moved from 1.17 to 1.155 Vppd, and the sinks keep
0.57 V of Vds at the trough (startup and out_buf_drive, schematic buffer). Legs of
4.3 um dropped 113 mV but cost 2.2% of that swing.

Tank rails over the buffer
--------------------------
The macro's first cut carried both tank rails up over the buffer at their full
33 um width to the inductor's feed. In the macro's extraction they added 42 fF a
side to the tank, mostly to the sinks' bias plate, the outputs and vdd. The rails
now run beside the buffer, 17.8 um wide, and join its inputs through one via4
each, which adds 18.7 fF on tp and 20.5 fF on tn.

Top of band 00 lost to the macro's joining wires
------------------------------------------------
The haulo benches join the core's and the buffer's own extractions, so the wires
that join them inside haulo_macro (18.7 fF on tp and 20.5 fF on tn) were in none of
them. c_fixed had been set for 0.4% of room at the top of band 00 without those
wires, and on the macro's extraction that top fell to 2.4975 GHz at ff_085C_1v98
against 2.50 GHz, where the leaves gave 2.507. The tuning bench now runs on the
macro's extraction at that corner as the own row macro_f_high_ff_hot in
``signoff/haulo_macro.toml``. c_fixed's halves went from 11.25 to 11.15 um, 0.52 to
0.51 pF, which gives 2.5108 GHz there and keeps the bottom of band 11 at 2.3671 GHz
with slow devices against low res and cap at 1.62 V and -40 C (tuning runs on the
macro's extraction). Halves of 11.10 um gave 2.5174 and 2.3714 GHz, with less room
at the bottom.

Bias string above the preferred poly density (open)
---------------------------------------------------
The var_bias string's three 1.41 um res_high_po legs (xr32, xr21, xroff) carry
200 uA at typical and about 0.26 mA at ff_n40C_1v98 (the layout script's supply
figure), 0.14 and 0.18 mA/um, above the kit's preferred 0.1 mA/um that the tail
now keeps. Found in the last read of this change, after its sign-off run. The
fix is 2.85 um legs at about twice the length, for the same taps, redrawn in the
layout script, and then every tuning-dependent run again (tuning, model
parameters, band selection's splits); it is not made yet. The buffer's 0.69 um
reference resistor (about 75 uA at typical, 0.11 mA/um) was in the same state. It
is now 1.41 um wide and 51.1 um long, the same resistance with the kit's end
resistance counted, 0.05 mA/um.

CI above 30 minutes
-------------------
A clean clone took 1978 s in CI, above its 30-minute aim. The rows of
``signoff/haulo.toml`` keep all eight cores busy, so their time follows the CPU
that their runs take, while the script tests (about 180 s) and
``signoff/vco_core.toml`` (about 40 s) ran after them, and band selection's planted
fault reran its fifteen sweeps four at a time on an otherwise idle machine (about
210 s for the faults). ``make test`` now runs the script tests and every
configuration side by side, and the band_select bench runs eight sweeps at a time.
A clean clone then took 1389 s, with the faults down to 93 s.
A 50 ps noise seed step in the tuning bench, as the startup bench has, was also
tried and dropped: at tt_027C_1v80 it cut the run from 404 to 243 s but moved
f_high from 2.6143 to 2.6065 GHz, f_low from 2.2533 to 2.2479 GHz and the largest
KVCO from 142.1 to 156.8 MHz/V (tuning runs on the extracted core), because every
seed step is a breakpoint that keeps the time step near a few picoseconds. The
tuning bench keeps its 20 ps seed.
With the macro's own tuning row (macro_f_high_ff_hot, one tuning run of about
570 s on one core beside the rows of ``signoff/haulo.toml``) a clean clone took
1930 s, above the aim again, with the rows of ``signoff/haulo.toml`` at 1787 s.
This is not mended yet.

Stock flow out of order under make -j
-------------------------------------
Once ``make test`` ran its jobs side by side, the band-selection flow stopped after
its first floorplan step with "No rule to make target 2_1_floorplan.sdc": the stock
flow inherited the calling make's job count and ran its steps out of order.
``flow/band_select.sh`` now drops the calling make's settings before it starts the
flow, which then gives the same figures as before (0 routing violations, 0.6109 ns
setup and 0.1411 ns hold slack).
