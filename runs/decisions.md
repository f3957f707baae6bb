# Simulator settings of the loop decks

Each row is one run of the dc deck (+0.25 of full scale, 125 us) through
`signoff sim signoff/oromixedloop.toml dc --samples 0`, on the blocks of commit
9e8cf7d with the decision count of commit eca4fb7, in copies of the project
under `build/opt/` that differ only in the `.option` line and the step ceiling
of `benches/dc.sp`. Runs under build/ are not committed. Six to eight runs
shared the eight cores, so the analysis times are CPU seconds under load and
compare only roughly. The deck then ran 125 us, two clocks short of the
post script's 320 once the clock buffer on vddd was added, so the figures
below come from the same post script run by hand with 62 start-up clocks in
place of 64 (the decks now run 126 us).

`wrong_decisions` counts decisions that go against an adder difference of more
than 1 mV at the comparator's clock edge.

| Run | Options | Ceiling | Corner | Accepted / rejected points | Analysis s | wrong_decisions | ones_density | swing low / high % | y1 mean mV |
|---|---|---|---|---|---|---|---|---|---|
| v0 | trapezoidal, reltol 1e-3 (as before) | 5 ns | tt | 51,782 / 8,999 | 722 | 15 | 0.6211 | 31.21 / 69.89 | -10.61 |
| v1 | gear | 5 ns | tt | 77,613 / 22,320 | 1,024 | 9 | 0.6211 | 36.88 / 64.89 | -13.36 |
| v2 | reltol 1e-4 | 5 ns | tt | 141,262 / 49,087 | 1,764 | 0 | 0.6211 | 38.76 / 62.85 | -11.81 |
| v3 | gear, bypass | 20 ns | tt | 63,828 / 22,718 | 664 | 9 | 0.6211 | 25.09 / 76.44 | -13.22 |
| v4 | gear, reltol 1e-4 | 2 ns | tt | 228,114 / 71,072 | 2,957 | 0 | 0.6211 | 39.09 / 62.86 | -11.87 |
| v5 | reltol 1e-4, bypass | 20 ns | tt | 127,373 / 49,531 | 1,237 | 0 | 0.6211 | 38.35 / 63.39 | -12.82 |
| v6 | reltol 3e-4, bypass | 20 ns | tt | 75,622 / 27,640 | 648 | 0 | 0.6211 | 38.42 / 63.52 | -12.66 |
| v7 | trtol 1, bypass | 20 ns | tt | 108,796 / 42,166 | 860 | 0 | 0.6211 | 38.77 / 63.22 | -11.79 |
| v8 | reltol 1e-4, bypass | 50 ns | tt | 125,564 / 49,694 | 1,033 | 0 | 0.6211 | 38.90 / 62.68 | -11.89 |
| v9 | reltol 5e-4, bypass | 20 ns | tt | 57,040 / 18,683 | 530 | 0 | 0.6211 | 39.25 / 62.36 | -10.94 |
| v6 | reltol 3e-4, bypass | 20 ns | ff_cold | 78,680 | 889 | 0 | 0.6211 | 35.98 / 65.76 | -13.63 |
| v9 | reltol 5e-4, bypass | 20 ns | ss_cold | 59,666 | 804 | 0 | 0.6211 | 39.66 / 61.38 | -9.30 |
| v9 | reltol 5e-4, bypass | 20 ns | ff_cold | 58,967 | 901 | 1 | 0.6211 | 36.03 / 65.46 | -15.84 |

v4 passed the bench's 30-minute limit under `signoff sim`; its row comes from
the same deck run again by hand with ngspice in its run folder, with signoff's
start-up file. The runs at reltol 1e-4 (v2, v4, v5, v8) are the tight
reference. Every setting
that takes no wrong decision agrees with them within 0.9 % of the supply on the
swings and 2 mV on the mean of y1, while the settings that take wrong
decisions read the lowest output 7 to 13 % of the supply lower, because a
wrong decision kicks both integrators.

The saved comparator, flop and delay-line nodes of v0 and v1, rerun to the
first wrong decisions (36.5 us and 42 us), show the cause. A single accepted
step of about 0.5 ns covered the whole clock edge, and in it every cell of the
delay line settled, so the retiming tap rose in the same step as the
comparator's clock and the flop held the previous decision. Gear integration
at the same tolerance did the same. A tighter reltol keeps the steps at the
clock edge short enough to separate the two.

The loop decks take v6: reltol 3e-4 with `.option bypass=1` and a 20 ns
ceiling. v9 was cheaper but took one wrong decision at ff_cold (-1.11 mV at
109.8 us), so reltol 5e-4 is at the edge. reltol 3e-4 keeps a margin of about
two to the tolerance at which wrong decisions appear, and the rows on
`wrong_decisions` hold it at every corner and mismatch sample that CI runs.

## Breakpoints through the comparator's edge

The CI run of commit 85c7975 took one wrong decision at ff_cold in each of the
dc, sine and self-test runs (dc: -36.5 mV at the comparator at 48.44 us; sine:
118 mV at clock 239). In each case the accepted time points around the
comparator's clock edge show a single 0.5 ns step from the clock source's
start through clkc's rise. The median of the largest step within 1 ns before
and 1.5 ns after each comparator edge was 0.20 ns, and only the steps that
reached 0.5 ns went wrong. After a breakpoint ngspice starts with a short step
and doubles it, so the 1 ns edge of the pulse source allowed steps of 0.25 and
then 0.5 ns across it.

The clock source of `benches/loop.inc` is now a repeating PWL with points
every 0.5 ns from the rising edge to 3 ns after it, the same waveform with
more breakpoints. On a 16 us part of the dc deck at ff_cold it took 10,796
accepted and 3,498 rejected points against 10,038 and 3,827 with the pulse
source, and 63,184 against 63,702 Newton iterations, so it costs nothing
measurable. The whole dc deck at ff_cold (`signoff sim signoff/oromixedloop.toml
dc --corner ff_cold --at vicm=0.6`, folder `build/s_dcff`) then gave 0 wrong
decisions with the largest step around any comparator edge at 0.283 ns, ones
density 0.625 and swings 36.3 / 65.2 %.

Two looser settings were tried on the same 16 us part for their cost alone:
abstol 1e-10 with vntol 1e-5 (62,220 iterations, no gain) and trtol 12
(55,607 iterations, 12 % fewer); neither was taken, because neither was run
through the decision count.

## Tolerance with the breakpoint clock

The breakpoints cap the steps around the comparator's edge by themselves, so
the tolerance that once had to do so was tried again for the cost of CI. All
runs are of commit 53294e9's decks through `signoff sim
signoff/oromixedloop.toml BENCH --samples 0`, in copies of the project that
differ only in the `.option` line of the loop decks, five to seven runs
sharing the eight cores.

A 30 us part of the dc deck at tt (77 clocks), points counted from 12 us,
steps taken around the 53 comparator edges after 9 us (the largest step that
overlaps 0.2 ns before to 1.5 ns after the rise of clkc):

| reltol | points per clock | wall s | largest step at the comparator edge |
|---|---|---|---|
| 3e-4 | 272 | 98 | 0.096 ns |
| 5e-4 | 216 | 91 | |
| 1e-3 | 162 | 59 | 0.161 ns (299 edges of the whole run below) |

At reltol 3e-4, 122 of the 272 points of a clock fall in the 5 ns after the
rising edge and 98 in the 5 ns after the falling one, where the delay line,
the phase chains, the flop and the comparator switch one after another; at
1e-3 these are 73 and 46 of 162. A second, unloaded delay line of eight cells
added to the clock block for a cost test left the points per clock unchanged
(161.5) and raised the time by about a third (77 s against 59 s, under
somewhat different loads), so the cost of a point follows the number of
devices, and the clock block holds 152 of the modulator's 363 transistors.

The whole decks at reltol 1e-3, wall time with six runs sharing the cores:

| Run | wall s | ones_density or count | swing low / high % | wrong_decisions | largest step at the comparator edge |
|---|---|---|---|---|---|
| dc tt | 244 | 0.6211 | 38.36 / 63.11 | 0 | 0.161 ns |
| dc ss_cold | 266 | 0.6211 | 40.00 / 61.03 | 0 | 0.175 ns |
| dc ff_cold | 261 | 0.6211 | 36.35 / 65.13 | 0 | 0.111 ns |
| selftest ff_cold | 313 | count 160, pass 1 | | 0 | |
| sine ff_cold | 409 | tone -3.18 dBFS | 35.67 / 65.96 | 0 | 0.110 ns |

Against the CI runs at reltol 3e-4 (dc tt 0.6211 and 39.25 / 62.21 % in the
run of 85c7975; dc ff_cold 0.6250, self-test count 158 to 160 and sine ff_cold
35.32 / 66.23 % in the run of f78dfff), the densities and counts agree within
one decision in 256 and the swings within 0.9 % of the supply, as the
settings without wrong decisions did in the first table. The
loop decks (dc, sine, selftest and overload, and the model bench's dc run,
which is the dc deck) were set to reltol 1e-3 with `.option bypass=1`, the
20 ns ceiling and the breakpoint clock in commit ac2c729. That setting took
DOUT glitches and, once they were removed, one wrong decision; the next two
sections describe both and the settings that followed.

## DOUT glitches at reltol 1e-3, and the 5 ns step ceiling

The CI run of ac2c729 (reltol 1e-3, 20 ns ceiling) passed, but its self-test
count of mismatch sample 3 read 155 against 159 at reltol 3e-4. The same run
folder run again at both settings gave 155 and 159 again, and the bit streams
read at the falling edges held 158 to 160 ones in every 256-clock window of
the counted part at both settings. The logic had counted different bits: at
six clock edges of the reltol 1e-3 run DOUT fell from 1.8 V to 0 in the first
0.27 ns step after the clock source's breakpoint, which followed a 17 ns
step, before CLK had risen, and returned at the retiming edge 3.4 ns later.
The self-test logic samples DOUT at the rising CLK and took those six bits
inverted, and the DAC window opens about when DOUT returns. The post script
reads DOUT at the falling edges, where it was right again, so
`wrong_decisions` did not see it. Every loop run prints `dout_glitches` now,
the number of DOUT crossings that fall outside 0.5 to 12 ns after a rising
CLK over the counted clocks, and rows `glitches_*` hold it at 0 in every run
that the `decisions_*` rows cover.

Read from the loop tables of the CI run of ac2c729 (DOUT crossings more than
300 ns after a rising CLK, from 10 us on): the dc runs held 0 to 9 glitches
(9 in tt sample 3), the sine runs 1 to 10 (10 at ff_cold) and the self-test
runs 0 to 6; 22 of the 28 loop runs held at least one. `dout_glitches` on the
same tables reads 9 for dc tt sample 3 and 10 for sine ff_cold.

The first 50 us of the self-test deck of tt sample 3 (folder copied from that
CI run, the same netlist and seed), eight runs sharing the cores, CPU seconds
by `/usr/bin/time`:

| Variant | CPU s | glitches |
|---|---|---|
| reltol 1e-3, 20 ns ceiling (ac2c729) | 110 | 4 |
| reltol 1e-3, 5 ns ceiling | 136 | 0 |
| reltol 1e-3, breakpoints also 4, 2, 1 and 0.5 ns before both clock edges | 138 | 0 |
| reltol 1e-3, gear | 159 | 3 |
| reltol 5e-4 | 153 | 2 |
| reltol 1e-3, bypass 0 | 143 | 1 |
| reltol 1e-3, bypass 0, 5 ns ceiling | 164 | 0 |
| reltol 3e-4, 20 ns ceiling (f78dfff) | 161 | 0 |

Neither gear integration nor leaving out device bypass removes the glitch; a
shorter step before the edge does. Run over the whole sine deck at ff_cold,
the variant with breakpoints before the edges still took 4 glitches and 4
wrong decisions, while the 5 ns ceiling took none (tone -3.24 dBFS, swings
34.66 / 66.76 %, largest step at a comparator edge 0.112 ns).

The whole decks of the glitch-prone runs of that CI run, run again from their
folders with eight runs sharing the cores (CPU seconds; the count is the
frame's, the other figures the post script's):

| Run | Setting | CPU s | glitches | wrong_decisions | ones_density or count | swing low / high % | largest step at the comparator edge |
|---|---|---|---|---|---|---|---|
| dc ff_cold | reltol 1e-3, 5 ns ceiling, 0.5 ns breakpoints after the rising edge | 321 | DOUT between levels at a falling edge | | | | 0.114 ns |
| dc tt sample 3 | same | 280 | 0 | 0 | 0.6211 | 38.30 / 62.64 | 0.500 ns (10 edges above 0.4 ns) |
| sine ff_cold | same | 459 | 0 | 0 | tone -3.24 dBFS | 34.66 / 66.76 | 0.112 ns |
| dc ff_cold | reltol 1e-3, 5 ns ceiling, 0.25 ns breakpoints through both edges | 355 | 0 | 0 | 0.6211 | 35.82 / 65.60 | 0.102 ns |
| dc tt sample 3 | same | 321 | 0 | 0 | 0.6211 | 37.16 / 63.70 | 0.250 ns |
| selftest tt sample 3 | same | 416 | 0 | 0 | count 160 | | 0.250 ns |
| sine ff_cold | same | 572 | 0 | 0 | tone -3.45 dBFS | 35.11 / 66.87 | 0.102 ns |
| dc ff_cold | reltol 3e-4, 20 ns ceiling, 0.5 ns breakpoints (f78dfff) | 455 | 2 | 0 | 0.6250 | 36.27 / 65.18 | 0.080 ns |
| dc tt sample 3 | same | 412 | 0 | 0 | 0.6211 | 38.81 / 62.05 | 0.110 ns |
| selftest tt sample 3 | same | 475 | 0 | 0 | count 159 | | 0.109 ns |
| sine ff_cold | same | 726 | 0 | 0 | tone -3.16 dBFS | 35.32 / 66.23 | 0.080 ns |

With the 5 ns ceiling alone, DOUT at ff_cold fell with CLK in one 0.32 ns step
across a falling edge (56.45 us), so the post script stopped on a bit between
levels. The setting of f78dfff glitched too (two in the dc run at ff_cold,
where it read the density 0.6250 that its CI run printed; its sine run at
ff_cold held none and read that CI run's swings, 35.32 / 66.23 %), so which
runs of that CI run held glitches is not known. Commit 3af9507 took the
second setting: reltol 1e-3, `.option bypass=1`, a 5 ns ceiling and
breakpoints every 0.25 ns for 3 ns from the rising edge and for 2 ns from the
falling one, at about four fifths of the CPU of the f78dfff setting in the
runs above. The next section changes its tolerance.

## A decision against 1.2 mV at reltol 1e-3

The CI run of 3af9507 (reltol 1e-3, 5 ns ceiling, 0.25 ns breakpoints) took
no DOUT glitch in any of its 28 loop runs and read self-test counts of 158 to
160 in every run, mismatch sample 3 included (160). It failed one row:
`decisions_dc_input_cm` read 1 at tt vicm 0.63. At clock 154 the adder's
difference at the comparator's edge was -0.10 mV and the decision was 1,
while the run's other decisions put the threshold between +0.53 mV (decided
0) and +1.67 mV (decided 1); the fitted offset was 1.1 mV, so the decision
went against 1.2 mV, beyond the count's 1 mV margin. No step through that
edge exceeded 0.25 ns. Newton iterations at reltol 1e-3 stop when a node
moves less than 1e-3 of its voltage, 0.9 mV at the comparator's inputs,
which is the size of this error.

The same run folder, run again in full with only the `.option` line changed
(six to seven runs sharing the cores):

| Setting | CPU s | wrong_decisions | threshold from the decisions nearest it |
|---|---|---|---|
| reltol 1e-3 (3af9507) | | 1 | -0.10 decided 1, +0.11 and +0.53 decided 0 |
| reltol 3e-4, trtol 23 | 374 | 0 | between +0.50 (0) and +1.49 mV (1) |
| reltol 5e-4 | 503 | 0 | between -0.26 (0) and 0.00 mV (1) |

With trtol 23 the truncation-error test at reltol 3e-4 is as loose as the
default trtol of 7 at reltol 1e-3, while the Newton iterations resolve
0.3 mV; reltol 5e-4 tightens both and cost more here.

Eight loop runs of the CI run of 3af9507 (its netlists, with the DAC's
regular-VT pseudo-resistors, so the mismatch draws differ from those of
ac2c729), run again in full at reltol 3e-4 with trtol 23, eight sharing the
cores:

| Run | CPU s | wrong_decisions | glitches | ones_density, count or tone | swing low / high % | largest step at the comparator edge |
|---|---|---|---|---|---|---|
| dc ff_cold | 454 | 0 | 0 | 0.6250 | 36.69 / 64.86 | 0.101 ns |
| dc ss_cold | 431 | 0 | 0 | 0.6211 | 40.16 / 60.94 | 0.128 ns |
| dc tt sample 3 | 429 | 0 | 0 | 0.6250 | 37.52 / 63.26 | 0.250 ns |
| dc tt vicm 0.57 | 403 | 0 | 0 | 0.6211 | 39.39 / 62.25 | 0.250 ns |
| selftest tt sample 3 | 662 | 0 | 0 | count 160 | | 0.110 ns |
| selftest ff_cold | 751 | 0 | 0 | count 160 | | 0.068 ns |
| sine tt | 644 | 0 | 0 | tone -3.26 dBFS | 38.02 / 63.39 | 0.250 ns |
| sine ff_cold | 667 | 0 | 0 | tone -3.15 dBFS | 34.20 / 67.08 | 0.103 ns |

The dc runs took about 1.27 times the CPU of the reltol 1e-3 runs with the
same ceiling and breakpoints in the table above (321 to 355 s), about what
the f78dfff setting took; the last three runs overlapped the start of a CI
run. The loop decks take this setting.
