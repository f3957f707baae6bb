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
which is the dc deck) now run at reltol 1e-3 with `.option bypass=1`, the
20 ns ceiling and the breakpoint clock; the rows on `wrong_decisions` hold
every run of CI to the same count.
