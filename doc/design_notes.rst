Design notes
============

Failures met while building the blocks, each with its cause and the fix. The
block files carry the same notes at their ends where they concern one block.

Loop and coefficients
---------------------

**y2 beyond 80 % of the supply near overload.** With the planned a1 = 0.3 at
typical (0.41 at the largest RC spread), a2 = 0.25 and b1/b2 = 0.5, a run of
2^17 clocks at 1.7 V took y2 to 1.24 V differential, 13.5 % of the supply at
each output, at 0.92 of full scale. Because every state scales with a1 and the
bit stream does not, we lowered a1 to 0.24 at typical (Ci from 81 to 102 pF)
and moved b1/b2 to 0.6, which peaks at 88 dB ideal SQNR. a2 stays at 0.25, so
a 1.6 V input still gives the 0.4 V step of the settling test. The lowest
output is then 24 % of the supply up to overload (``python -m
oromixedloop.loop``).

**A 0.4 V settling step needs a2 of 0.25 or more.** The transmission gates
pass at most about 1.6 V differential at 1.7 V, and one transfer moves y2 by
a2 times the sampled input, so a2 = 0.2 could not make the step that the
specification's settling row asks for. The loop design holds a2 at 0.25 for
this reason and gains swing margin from a1 instead.

First integrator and OTA
------------------------

**Ci came out at 2.26 pF.** The kit's MIM model takes ``mult`` only into its
mismatch term. The units are now counted with ``m``. The same holds for the
poly resistors, so the DAC's diode resistors are single wide units.

**First-stage load flicker.** NMOS loads at L = 2 gave 13 uV of input-referred
flicker alone. At L = 20 they give 1.5 uV.

**Output common mode swung between the rails** in a transient while the
small-signal loop looked stable. The 1 MOhm first-stage sense into the long
loads' gates is a pole near 30 kHz, and that slow common mode reached the
outputs through separate second-stage sources. One shared second-stage tail
removed the path.

**Common-mode loop margin of 35 degrees** with the whole top current under
its control. Two thirds of the top current is now fixed, and capacitors across
the sense resistors add a zero, which gives over 100 degrees.

**Second-stage tail at 15 mV over Vdsat at ss_cold.** A wider NMOS bias diode
and first-stage outputs lifted to about 0.85 V leave 0.13 V.

**Input pair out of saturation at fast, hot and 1.7 V.** The fast lvt PMOS
sets the tail low while the loads held d1 near 0.85 V, so at ff_hot the pair
had 134 mV across it against 150 mV of Vdsat and the DC gain fell to 48.5 dB
(ota1 bench, commit fe2c843). The pair's wells now sit on vdda, whose body
effect lifts the tail, and the loads are W = 150, which lowers d1 to about
0.7 V. The second-stage tail then needed a bias mirror at four times the W/L.
The ota1 bench prints the Vds - Vdsat of the pair and of both tails, and rows
hold each at 50 mV or more.

**Phase margin of 55.9 degrees on the extraction at ff_hot.** The dummy Ci
columns and the bleeds below added load on the drawn integrator, and the
extracted ota1 bench read 55.9 degrees at ff_hot with Rz = 1.5 kOhm against
71.7 on the schematic. Rz = 2 kOhm gives 58.1 degrees there, and 2.5 kOhm
fell to 54.1 at ff_cold, so 2 kOhm stays (core configuration's ota1 bench at
the five corners, on the working tree after commit 6098fd2).

**Mismatch samples took twice the CPU of a nominal run.** In the CI run of
commit 53794cf the dc runs with mismatch had used 46 minutes of CPU and were
still running when the nominal tt run had finished in 22. Over the first
microseconds of the supply ramp a sample took 3,910 time points in 0.4 us,
down to 0.2 ps, where the nominal run took 288. With the new input switches
off at low supply, the virtual grounds hung on junctions alone. The old
integrator, and the new one with a resistor across each series switch, took
273 to 303 points. Each switch now has a 1 MOhm bleed across it, which holds
the virtual grounds on Rs while the supply ramps and passes under 0.1 % of
the test current in test mode.

DAC
---

**Zero-current state of the bias.** The first cascode bias took its NMOS diode
current through a cascoded PMOS copy whose gate came from that diode. The copy
is now a plain degenerated source.

**ibdac at 0.52 V at ss_cold** because of the body effect of the source
devices. Their wells now sit on their own sources, which gives 0.66 V.

**One switch set for each unit cost CPU time.** With three switches and a
cascode in each of the eighteen units, the DAC had 115 MOSFETs and the whole
loop took 2.3 s of CPU a clock. The eight units of each side now share one
cascode and one switch set; the unit sources and resistors stay separate for
the common-centroid array.

**Bias-line filters without their own capacitors raised the noise.** With
pseudo-resistors on the ibdac and vbn lines and only the unit gates as
capacitance, the noise row read 22.5 uV at ss_hot. A gate held only by its own
Cgs follows the unit's source, so the units lost their degeneration, and the
sink cascode's source coupled the vbnc diode's flicker onto the line through
the units' Cgd. MIM capacitors to the rails (29 pF on ibdac, 44 pF on vbn,
7.3 pF on vbnc) and a filtered vbnc line fixed both. The row now reads
6.06 uV at ss_hot with both cells extracted (``runs/noise.md``).

**Filtered lines froze at wrong values at power-up.** When rst_n rose at
8 us in a loop run at ss_hot, vbnc_filtered stayed at 0.17 V and the sinks
carried nothing. The 0.5 uA cascode bias could not charge its capacitor, and
the PMOS bypasses barely conducted at the low line voltages of the
reference's start-up. vbnc now takes 16 uA, the ibdac line has an NMOS bypass
in an isolated p-well, and the bypasses open over several microseconds after
rst_n rises, so the lines follow the reference's last settling.

**Sink cascode near triode.** At ss_hot the shared sink cascode had 22 mV
over Vdsat, less than the virtual ground's dip on a DAC edge. The stronger
vbnc bias gives it 92 mV on the schematic.

**Filtered lines drifting in the loop runs.** In every dc run of CI the
filtered bias lines drifted, vbn_filtered by 3.35 mV at tt over the 100 us of
counted clocks, as if 1.6 nA flowed into its capacitors. Three causes were
candidates: the tail of the reset release, charge pumped onto a line through
the switching units' gate-drain capacitance, and leakage. Most of it came from
the simulator. The loop decks ran with ``.option bypass=1``, under which
ngspice skips a device whose terminal voltages moved less than its tolerance
and reuses its last currents and charges. A line held only by junctions (about
100 GOhm) integrates the resulting charge errors. We showed it in a bench of
the reference, the DAC, the clock block and both integrators at tt, with the
lines floating after the release: over 10 us vbn_filtered moved 0.55 mV with
device bypass at reltol 3e-4, 0.31 mV with device bypass at reltol 1e-4, and
32 uV without it, at reltol 3e-4 as at 1e-5 (scratch runs
build/scratch/runs/fr*_tt, with the RC release of commit b7ced1d). Those
32 uV are the end of the release ramp. The loop decks now run without device bypass, which cost no CPU
in a 30 us cut of the dc deck at tt (194 s against 202 s with it, two runs
side by side on commit fe2c843, build/scratch/dcxnb_tt and dcxb_tt).

The release was the second cause. Its ramps ran from ibdac through weak lvt
copies, so at ff_hot, with ibdac at 0.945 V, release_p was still rising (1.13 V)
112 us after rst_n, and at tt it stalled at 0.98 V, only 86 mV above vbn, where
the N line's lvt bypass still conducted (dc deck with the DAC's bias nodes
saved, commit fe2c843, build/scratch/dcx_tt and dcx_ffhot). Each bypass gate now ramps through an
RC of its own from rst_n (0.95 MOhm and 3.6 pF at tt), and both gates are
within 0.2 V of their rails 6.0 to 9.5 us after rst_n at the five corners
(lines bench, commit 6fec7ba), before the loop benches start counting 13 us after it.

**Lines captured while the reference was still starting.** The model
bench's transistor dc run at ss_cold counted 156 ones in 256 clocks where the
model, from the same start, counted 159 (model_agreement 0.0117, limit 0.01,
in the project's CI of eb39632 and again in a run of the model bench at
ss_cold on d2c5329). A clock-by-clock fit of that run's y1 gave a DAC step of
0.2104 against the model's 0.1944, with the input step equal to the model's
(0.0467 and 0.0467). The timing bench with sense sources on the DAC's outputs
gave 23.8 pC a clock at ss_cold, 7 % above the DC current of the model's DAC
run times the window, and 24.3 pC at tt, equal to it (scratch decks
outside the project, not kept). The DAC's bias lines explained it. The loop
benches released rst_n at 8 us, 6 us after the supply ramp, while the
reference's start-up row allows 10 us and at ss_cold ibdac was still rising
from 0.51 V to its 0.644 V until about 10 us. The bypasses weaken within
about a microsecond of rst_n at ss_cold, where the NMOS bypass has little
gate drive over a 0.64 V line, so the lines were held at vbp 0.622 V against
0.644 V, vbn +25 mV and vbnc +17 mV, and the pseudo-resistors return them
only over seconds. The loop benches now release rst_n at 12 us, 10 us after
the ramp, and the datasheet asks for that. The same run of the model bench at
ss_cold then read the lines within 0.12 mV of their diodes, a DAC step of
0.1943 against 0.1944, and 159 ones from both (density_error 0). Every loop
run now prints each line's offset from its diode at the end of the counted
clocks, and rows hold it to the drift rows' share of the 0.5 % budget. A
bypass that tracks to the end of the reference's start-up whatever the
reset's timing (a release gated by a bias-ready detector) was not built.

Pumping needs a conduction path that rectifies, because a charge-conserving
device model returns every charge each period. The lines bench holds each
line at its diode's voltage and 2 mV either side with the DAC switching, and
compares the conduction current of the line's pseudo-resistor and bypass
(channel and drain junction), averaged over the switching clocks, with the same
current at the operating point. The difference is a fraction of a femtoampere
at every corner, and the voltage where the conduction balances lies within
4 uV of the diode node. The source that holds the line also carries what the
three clocks of transient leave of the capacitive currents (30 to 160 pA at
ss_hot), far above those conduction currents, so the balance is read from the
devices. Leakage has nothing to drive it: every junction on a line sits at
zero bias, and the kit models no gate tunnelling. Over a recording of seconds
a line therefore stays near where the release leaves it, 0.1 mV from its
diode node (lines bench), and drifts toward the balance point with the time
constant of its capacitance and junctions, seconds at 85 C and hours at -20 C.
Either keeps Idac within 0.03 % of its bypassed value. Every loop run prints
each line's drift over its counted clocks, and rows hold them to the lines'
shares of a 0.5 % Idac budget.

**Noise of the lines' conductance.** At 85 C a filtered line's impedance is
set by drain junctions, the bypass's and the pseudo-resistor's own, whose
channel at zero gate drive is far weaker. Junctions carry no noise in
``.noise``, nor does ngspice's gmin. With XMBP at W = 8 the P line was
10.4 GOhm at ss_hot, and with its 4kTG counted the noise row read 6.49 uV, not
6.06 (the DAC of commit fe2c843 in the current noise bench,
build/scratch/noise_old_ss_hot). XMBP is now W = 1, L = 0.15, which holds the line at 45 GOhm. At
W = 0.42, L = 0.5 the line followed the reference's start-up too slowly (3.7 us
to 1 % in the vref bench at ff_hot). The noise bench injects a current into
each line, reads its conductance and its gain to the DAC's output, and adds
4kTG as its own share (noise_lines_uv, 1.34 uV at ss_hot on commit 6fec7ba). At the cold corners
gmin alone sets the lines at about 500 GOhm, so there that share counts a
conductance that silicon lacks, and errs high.

**Sink cascode on the DAC edges, and XMNW at ss_cold.** At ff_hot the sink
cascode had 63 mV over Vdsat, and the DAC edges take 80 to 100 mV of it. A
shorter XRNWD moves 30 mV from the units to the cascode, which keeps 14 to
65 mV on the edges over the five corners (lines bench, commit 6fec7ba). XMNW, the vbpc sink,
sat in triode at ss_cold (-45 mV). A shorter XRPWD raises vbpc and leaves it
15 mV. Both cost noise: with less Vds on the units, more of the cascodes'
noise and of vbpc's reaches the output, and the DAC's share of the noise row
rose from 4.66 to 5.34 uV at ss_hot.

Second integrator, adder and comparator
---------------------------------------

**OTA2 gain of 46.7 dB** with the adder's 900 kOhm load a leg. R1 went to
1 MOhm, the tail to 2.5 times ibias and the input pair to W = 60.

**PMOS cascode bias** first limited the output to about 1.05 V and then left
the top sources in triode. XMB6 was resized to W = 0.7, L = 1.5.

**Output common mode off by 26 to 90 mV.** The top-source current is the small
difference of the sink and half the tail, so mirror errors are multiplied. A
replica cascode lets the bias diode see the sinks' drain voltage.

**pfet_01v8_lvt below its minimum length.** The kit's lvt PMOS starts at
L = 0.35 um, so the PMOS switches use that length.

**Comparator always gave the same decision.** A NAND latch on the StrongARM
nodes loaded them with a gate capacitance that depended on the stored state,
which outweighed a 10 mV input. Inverter buffers now sit between them, with a
NOR latch behind.

**Slow common-mode power-up.** With the CMFB reference capacitor at half the
sensing capacitor, the output common mode took about 14 clocks to settle.
Equal capacitors halve the error every clock.

**vmid pulled by a leaking switch.** At fs, 85 C and 1.7 V the off lvt PMOS
of the sampling gates (L = 0.35) leaked 455 nA from a y1 leg at 1.65 V into
vmid, whose divider is 400 kOhm, and the settle bench read 29.9 mV of output
common-mode error at the end of the step (fs_hot_low in ``runs/crossings.toml``,
commit d50ad9c). The switches to and from the left
plates are now L = 0.5, which leaks 50 nA.

**Common-mode error of 19.6 mV at ff_hot** (settle bench, commit d50ad9c). The
switched-capacitor loop held cmfb steady, so leakage was not the cause. The
OTA needs cmfb 14 mV above the ibias voltage there, because its L = 2 PMOS
mirrors run at other Vsd than the bias diode. The top sources went from W = 25.5 to 24.8, which splits the error
between ff_hot (15.0 mV) and ss_cold (13.8 mV) on commit 1197352.

**Common-mode error read inside a transfer.** After the extra delay cell in
each early-to-late chain, ph2e closes the bottom-plate switch about 0.6 ns
before ph2 rises. The settling script took a phase 2 to start at ph2 rising
and read the common mode 0.5 ns before it, which fell inside the transfer's
own kick, and the row read 24.6 mV at ss_hot in the CI run of 85c7975. A
phase 2 now starts with whichever of ph2 and ph2e closes first and ends with
whichever opens first. The same waveforms then give 5.8 mV at ss_hot and
10.4 mV at ss_cold, and the settling time, now counted from the first
switch, grows by 0.4 to 0.7 ns.

Reference and clocks
--------------------

**dlygate4sd3_1 ran faster at ss than at tt** and drew 11 uA at ss_hot. Its
W = 0.42, L = 0.5 hvt PMOS has a threshold near 0 V in the kit's ss model. The
delay line uses clkdlybuf4s50_1.

**Complement phases overlapped by 0.5 ns at ss_cold** with a cross-coupled
NOR generator, because each family spread over three inverters. Both families
now key on CLK and one tap of the shared delay line.

**Reference amplifier tail in triode at ss_cold** with 0.1 V across it. It is
now an undegenerated mirror.

**Buffer bias devices in triode at ss_cold.** Undegenerated mirrors and wider
devices fixed it.

**Reference loop overshoot of 21 to 26 %** once the slower load mirror added a
pole. 10 pF on the pass-device gates brings it under 1 %.

**The clock block cost 3 s of CPU a clock alone.** Every cell edge of its
18-cell delay line is a separate event that the solver must resolve. The
retiming flop now takes tap 6 and the window tap 8 of an 8-cell line. The
timing bench measures the decision settled 1.44 ns before the retiming clock
at ss_cold and 1.12 ns at ff_cold.

**Bottom plate first by 27 ps at ff_cold.** With two inverters from each early
phase to its late pair, ph1e ended its edge only 27 ps before ph1 began its
own (0.16 ns between 50 % crossings), which the timing bench found. One
delay cell in each early-to-late chain gives 0.45 ns at ff_cold and 0.77 ns
at ss_cold, and leaves 0.74 and 1.46 ns of non-overlap.

**vcm seemed to ring on load steps.** With a Tian probe on the new vcmfb pin
the buffer's loop has at least 70 degrees of phase margin at every corner,
idle and at 150 uA either way. The 0.2 V excursion is the output capacitance
alone for the first 20 ns, before the class AB stage turns on.

Reference and DAC, second pass
------------------------------

**Reference and DAC over their power budgets.** vref_vi drew 253 uA and
dac_rtz 200 uA at tt. The reference's NMOS diode now sits in series with Rref,
with its sources on rref_a, and every bias sink is a matched unit over
16 kOhm whose source also sits at 0.5 V, which removes a 62 uA copy branch.
vref_vi draws 168 uA.

**DAC noise doubled when its NMOS bias was cut to 3.9 uA.** The bias branch's
resistors then put 4kT/R into all eight sink units, 12.8 uV of the row at
ss_hot. The full-current copy is back (dac_rtz about 180 uA), and the row
reads 10.09 uV.

**Reference loop overshoot of 30 to 43 %** once the diode sat in series with
Rref, because the large gate capacitance on ngate sees Rref behind it. 20 pF
with a 4 kOhm zero resistor brings it to 6 % or less.

**Tail flicker worth 3.3 uV** from a W = 4, L = 2 bias diode mirrored sixteen
times. L = 6 devices and nine times the diode area fixed it.

**vcm shift of 5.4 mV at the slow corners** after the buffer's currents were
halved. An L = 2 error-amplifier pair brings it to 3.4 mV or less.

**vcm shift of 7.57 mV at ff_hot.** The buffer's pull-up (W = 6, L = 6 on the
bias line, 0.24 V of Vdsat) sat in triode with gp 0.18 V below vdda, so its
current moved with the load and the error amplifier took up the difference
(vref bench, commit fe2c843). The pull-up is now W = 64, L = 8 on a diode of
its own, at about 0.1 V of Vdsat, and the output PMOS and its stack partner
are L = 1, which holds gp further from vdda. The vref bench prints the
pull-up's margin.

**Bias starved at ss_cold.** A bias unit with its source at 0.5 V drove a
regular-threshold PMOS diode at 0.47 V and sat in triode. The mirrors are lvt.

**A W = 64, L = 32 nfet has no model bin.** Such devices are built as two in
series.

**DAC noise at fast and hot.** At the crossing ff, 1.7 V, 85 C with low
resistors and capacitors the noise row read 14.96 uV against at most 8
(``runs/crossings.md``). The DAC's gate-filter pseudo-resistors were lvt PMOS at
zero gate drive, which fell from 34 GOhm at ss_hot to 0.35 GOhm there, so the
filters' poles rose into the band and the pseudo-resistors' own current noise
reached the unit gates. They are now regular-VT PMOS of the same size, in the
drawn cell too: about 150 GOhm at 85 C at either process, set by the drain
junction, and the row reads 6.03 uV at that crossing and 6.06 uV at ss_hot.

**Reference pair in triode at fs, 1.7 V, 85 C.** At the crossing fs_hot_low
the reference amplifier's lvt pair placed its tail at 0.93 V while the NMOS
loads held one drain at 0.87 V and the lvt pass devices held the output at
0.83 V. The pair had 62 mV across it against 115 mV of Vdsat, and rref_a sat
20.7 mV low, so the DAC current was 4 % low. The loads are now wider and less
degenerated, and the pass devices are regular-VT PMOS with no source
resistors, whose threshold does the level shift that the resistors did. Their
higher gm called for Miller compensation from the amplifier's output to the
pass devices' drains. The vref bench prints the pair's and the tail's margins
and the reference error, which rows hold to at least 50 mV and at most 5 mV.
At fs_hot_low it reads 132 mV, 531 mV and 0.68 mV (commit 90469ff).

**Swings from a loose time step.** With reltol 2e-3 and a 20 ns step ceiling
the dc run's lowest output read 29.5 % against 38.8 % with reltol 1e-4 and
2 ns, in three runs of the dc deck at tt on one copy of the blocks. The
benches then kept reltol 1e-3 and 5 ns, which read 38.9 % in the same
comparison. That comparison was wrong in the end, as the next note explains:
the loop decks at reltol 1e-3 took wrong decisions, and the swings they
printed in the first sign-off runs (31 to 32 % lowest) came from those.

Simulation
----------

**Decisions against the comparator's input.** Counted against the sign of
the adder's difference at each comparator edge, the dc deck at tt with
trapezoidal integration, reltol 1e-3 and a 5 ns ceiling took 15 of 256
decisions the wrong way, some with 60 mV at the input. The saved waveforms
show why. One accepted time step of about 0.5 ns spanned the whole clock edge.
Implicit integration over a step longer than a gate delay settles the whole
delay line in that step, so the retiming flop's clock (tap 6, about 2.5 ns
behind CLK in the circuit) rose in the same step as the comparator's clock,
and the flop kept the previous decision. Gear integration at the same
tolerance still took 9 wrong decisions. The loop decks now run with reltol
3e-4, which gave no wrong decision in any run, with ``.option bypass=1`` and a
20 ns ceiling, which keep the cost near that of the old settings
(``runs/decisions.md``). Every loop run prints ``wrong_decisions`` and rows
hold it at 0.

**One wrong decision a run at ff_cold.** With reltol 3e-4 the CI run still
took one decision against 36 to 118 mV at the comparator in each of the dc,
sine and self-test runs at ff_cold. At each of them one accepted step of
0.5 ns spanned the clock source's edge and the comparator's regeneration,
where the median largest step was 0.2 ns. ngspice shortens the step at a
breakpoint and then doubles it, and the pulse source's 1 ns edge left room
for 0.25 and 0.5 ns steps. The loop decks' clock source is now a repeating
PWL with the same waveform and a point every 0.5 ns for 3 ns after the rising
edge, which caps those steps near 0.25 ns at no measurable cost. The dc deck
at ff_cold then took no wrong decision, with 0.28 ns the largest step at any
comparator edge (``runs/decisions.md``).

**CI far past its aim.** CI took 112.8 minutes in the run of f78dfff, and the
loop decks took most of it. At reltol 3e-4 a clock took 272 time points, 220
of them in the 5 ns after the two clock edges, where the delay line, the phase
chains, the flop and the comparator switch in turn. Once the breakpoints cap
the steps at the comparator's edge, reltol 1e-3 took 162 points a clock with
no wrong decision, and the model bench's dc run now runs beside its block
decks; CI then took 36.2 minutes (commit ac2c729, ``runs/signoff.md``). The
two findings below took that setting back to about the old cost per run; CI
took 55.3 minutes in the run of e35c33b, against the 30 minutes that the
specification aims at, which stays open.

**DOUT glitches at reltol 1e-3.** That run's self-test count of mismatch
sample 3 read 155 against 159 at reltol 3e-4, though the bit stream read at
the falling edges held 158 to 160 ones in every 256-clock window. At six
edges DOUT had fallen to 0 in the first short step after a 17 ns step, before
CLK rose, and come back at the retiming edge: the retiming flop's state had
flipped inside one accepted step. The kit's cell netlists carry no junction
areas, so the flop's inner nodes hold little charge for the truncation-error
test to watch; that is the likely cause, which no run has shown. The
self-test logic samples DOUT at the rising CLK and took those
bits inverted, and the DAC window opens about when DOUT comes back; the post
script reads DOUT at the falling edges and did not see it. 22 of the 28 loop
runs of that CI run held such glitches. Gear integration, reltol 5e-4 and
leaving out device bypass each still glitched; a 5 ns step ceiling removed
them at the rising edges, but at ff_cold one still came in a 0.32 ns step
across a falling edge. A 5 ns ceiling with clock-source breakpoints every
0.25 ns through both edges removed them in every loop run of the next CI run
(3af9507), and every loop run prints ``dout_glitches``, which rows hold at 0
(``runs/decisions.md``).

**A decision against 1.2 mV at reltol 1e-3.** That CI run took one decision
against the adder's difference by 1.2 mV (tt, vicm 0.63). Newton iterations at
reltol 1e-3 stop when a node moves less than 0.9 mV at the comparator's
inputs, the size of the error. The loop decks now run at reltol 3e-4 with
trtol 23: the Newton iterations resolve 0.3 mV, and the truncation-error
test, which sets the steps, stays as loose as at reltol 1e-3
(``runs/decisions.md``).

**CI past its limit with five corners.** The CI run of 7aac598 did not end
within CI's 120 minutes. Two causes added to the fifth corner and the new
self-test runs. The loop decks had run without device bypass since the DAC's
lines were mended (23 % more CPU a run), and the self-test deck ran at the
simulator's trtol of 7, because its co-simulation bridges override the trtol
of ``loop.inc``; a self-test cut took 56 % more Newton iterations than at 23.
The self-test deck now sets ``xtrtol`` to 23, and every loop deck takes a 10 ns
step ceiling with clock breakpoints 1 and 0.5 ns before each rising edge,
which alone removed the DOUT glitches that a 10 ns ceiling brought at ff_cold.
A looser truncation test (trtol 60) saved another fifth of the CPU, but in a
self-test run at tt it let one 0.1 ns step carry the comparator's
regeneration the wrong way against +1.4 mV. The same run continued with
breakpoints every 0.1 ns through the regeneration decided right, at 26 % more
CPU, so trtol stays at 23 (``runs/ci_time.md``, attempt 3).

**Model bench without a value after the lines' noise share.** In the CI run of
106c949 the model bench gave no figure at any corner, so sndr and
model_agreement had none and the adder fault caught nothing. The model read
the noise bench's tables through its own call of the noise figure, which
still passed no filtered lines after the noise bench had begun to count their
4kTG share, and the figure refused to be made without them. The noise bench
and the model now take the figure from one function
(``noise.run_figures``), tested from the model's side with a missing line
table, and the CI runs of 5a41914 and 9d7940c gave the model's figures at
every corner.
