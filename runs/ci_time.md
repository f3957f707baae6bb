# CI time with five corners

The specification aims CI at 30 minutes. With the fifth corner (ff_hot), the three self-test runs
against the pins' source and the lines bench, CI holds about 13,700 whole-loop clocks. The runs
below were made on the 8-core `chip` machine on 2026-12-21 and 22 to find where the time goes and
what the loop decks' settings cost. CPU times are user seconds of one ngspice process, from
`/usr/bin/time`.

## Device bypass

The filtered bias lines of the DAC drifted by several mV over a dc run with `.option bypass=1`,
which is a simulator error: bypass keeps a device's old charges while its terminal voltages move
less than the tolerance, and on lines held only by junctions the error integrates. The loop decks
run without it since the DAC's lines were mended.

The dc deck at tt, vicm 0.6, was run with and without bypass at the same time in two copies of
commit ea745ec (`signoff sim signoff/oromixedloop.toml dc --corner tt --samples 0 --at vicm=0.6`).

| Setting | CPU | vbp drift | a1_dac residual | ones density |
|---|---|---|---|---|
| bypass=1 | 444 s | -1.245 mV | 0.439 mV | 0.6211 |
| no bypass | 573 s | -0.0002 mV | 0.033 mV | 0.6250 |

Bypass saves 23 % of the CPU, and the drift rows (1.5 mV for vbp) would then judge the simulator's
error. The fit residual of the DAC step is 13 times larger with bypass, so its error is not
confined to the lines. Bypass stays off.

## Attempt 1: step ceiling and breakpoints before the edges

`runs/ci_time_attempt1.patch` raises the dc deck's step ceiling from 5 to 20 ns and adds
clock-source breakpoints 3, 1 and 0.5 ns before each clock edge, so that the step into an edge
stays short without the global ceiling. A second copy used a 50 ns ceiling. Both ran beside each
other on commit ea745ec with the patch, at tt, and were stopped after 643 s of CPU each,
unfinished, where the 5 ns deck takes 573 s. The longer steps between the edges are rejected by
the truncation-error test often enough to cost more than they save. Not taken.

## Attempt 2: the mismatch samples' start-up

In the CI run of commit 53794cf the four dc runs with mismatch had used 46 minutes of CPU each and
were still running when it was stopped, where the nominal dc run at tt had finished in 22 minutes
of wall time on the same loaded machine. Stopped 0.4 us into the supply ramp, a sample took 3,910
time points (steps down to 0.2 ps) and 154 s of CPU, the nominal run 288 points and 6.7 s.
Swapping each block back to its version of commit 520de03 found the cause in the first
integrator: its new input series switches are off while the supply ramps, and the virtual grounds
hung on junctions alone. A resistor across each switch brought a sample back to 287 to 303 points.
The design now has a 1 MOhm bleed across each switch (commit c8e34d1).

## Attempt 3: looser truncation test, 10 ns ceiling, breakpoints before the rising edge

The CI run of commit 7aac598 did not finish within CI's 120 minutes. The loop decks' Newton
iterations were 4.3 a time point, 80 % of the CPU went to loading the devices, and the self-test
deck ran at the simulator's trtol of 7, because its co-simulation bridges override the trtol of
`loop.inc` unless `xtrtol` is set.

Cuts of the dc deck of commit c8e34d1 were run to 56 us (the first 77 counted clocks) at tt, seven
copies side by side with one thread each, and whole dc decks at ff_cold, six or seven side by side.
The figures are those of `oromixedloop.bitstream` over the clocks each run holds.

| Deck, setting | CPU | Time points | Iterations | a1_dac | Fit residual | Wrong decisions | DOUT glitches |
|---|---|---|---|---|---|---|---|
| tt cut, trtol 23, 5 ns (as before) | 372 s | 40,725 | 173,139 | 0.2397 | 0.063 mV | 0 | 0 |
| tt cut, trtol 40 | 360 s | 34,673 | 152,244 | 0.2397 | 0.043 mV | 0 | 0 |
| tt cut, trtol 60 | 321 s | 31,444 | 140,913 | 0.2394 | 0.097 mV | 0 | 0 |
| tt cut, trtol 100 | 317 s | 28,476 | 137,912 | 0.2396 | 0.157 mV | 1 | 0 |
| tt cut, trtol 60, 10 ns | 293 s | 26,827 | 128,985 | 0.2394 | 0.048 mV | 0 | 0 |
| tt cut, chgtol 1e-13 | 322 s | 27,668 | 133,424 | 0.2388 | 0.037 mV | 0 | 0 |
| tt cut, reltol 5e-4 | 349 s | 35,598 | 155,567 | 0.2397 | 0.041 mV | 0 | 0 |
| ff_cold, trtol 23, 5 ns (as before) | 1,037 s | 98,203 | 429,530 | 0.3137 | 0.021 mV | 0 | 0 |
| ff_cold, trtol 40, 10 ns | 896 s | 72,257 | 340,701 | 0.3138 | 0.068 mV | 0 | 1 |
| ff_cold, trtol 60, 10 ns | 850 s | 62,681 | 319,526 | 0.3138 | 0.094 mV | 0 | 2 |
| ff_cold, trtol 40, 20 ns | 869 s | 67,280 | 326,431 | 0.3143 | 1.007 mV | 2 | 12 |
| ff_cold, trtol 60, 20 ns | 793 s | 57,556 | 301,590 | 0.3154 | 1.698 mV | 4 | 8 |

The DOUT glitches at ff_cold were the retiming flop's output changing 0.3 to 0.6 ns before a
rising clock, in a long step into the clock source's first breakpoint. A chgtol of 1e-13 moved
a1_dac by 0.4 %, more than the truncation settings did. Clock breakpoints 1 and 0.5 ns before each
rising edge were added for the second set of whole dc decks at ff_cold:

| ff_cold, with breakpoints before the rising edge | CPU | Time points | Fit residual | Wrong decisions | DOUT glitches |
|---|---|---|---|---|---|
| trtol 60, 10 ns | 779 s | 65,473 | 0.079 mV | 0 | 0 |
| trtol 40, 10 ns | 861 s | 74,862 | 0.052 mV | 0 | 0 |
| trtol 60, 10 ns, points before the falling edge too | 860 s | 67,936 | 0.078 mV | 0 | 0 |
| trtol 60, 20 ns, points before both edges | 777 s | 63,128 | 0.749 mV | 0 | 0 |
| trtol 60, 10 ns, one point 0.25 ns before the rising edge | 802 s | 64,712 | 0.092 mV | 0 | 0 |
| trtol 40, 20 ns, points before both edges | 857 s | 72,701 | 0.359 mV | 0 | 0 |

With trtol 60, a 10 ns ceiling and these breakpoints, the self-test deck was run whole at tt in
its six runs without mismatch (commit eaf9c42, `signoff sim signoff/oromixedloop.toml selftest
--corner tt --samples 0`, 990 s of CPU each with seven runs side by side). Every count was 160 or
161, but the run with 50 Ohm a leg at vicm 0.57 decided one bit against +1.4 mV (43.751 us): in a
0.1 ns step of the comparator's regeneration the adder's difference swung to -9.8 mV and the latch
fell to 0. The same run stopped 6 ns before that edge and continued with breakpoints every 0.05 or
0.1 ns from 0.5 to 2.5 ns after the clock's edge decided 1, with the kickback at +11.5 mV. So the
wrong decision is the simulator's, from steps too long for the regeneration. Such breakpoints in
every clock cost 26 % more CPU on the tt cut (348 s against 276 s), which takes back all that trtol
60 saves, and a smooth step-limiting source (a 3 GHz burst on a dummy capacitor over the same
window) did not hold the steps there below 50 to 80 ps.

The loop decks therefore keep trtol 23 and take the 10 ns ceiling with the breakpoints 1 and 0.5
ns before each rising edge, and the self-test deck sets `xtrtol` to the same 23 in place of the
simulator's 7. Side by side, on a machine slower that hour than in the runs above:

| Cut | CPU | Time points | Iterations |
|---|---|---|---|
| dc, tt, 56 us, trtol 23, 5 ns (as before) | 465 s | 40,725 | 173,139 |
| dc, tt, 56 us, trtol 23, 10 ns, breakpoints before the rising edge | 442 s | 37,563 | 163,214 |
| selftest, tt, 60 us, xtrtol 7, 5 ns (as before) | 723 s | 68,230 | 276,086 |
| selftest, tt, 60 us, xtrtol 23, 10 ns, breakpoints before the rising edge | 492 s | 40,309 | 176,545 |

The same tt cut took 372 s in the first batch and 465 s in this one, so the iteration counts are
the measure that carries over between hours.

## A clock block with fewer cells, measured and not taken

The clock block holds 152 of the loop's MOSFETs. A version with 7 delay cells in place of 10
(the late phases from their own gates on taps 2 and 5, the retiming flop on tap 5, built on a
working branch that was not kept, so its netlist is not in the history) met the four timing rows at ss_cold, ff_cold and the seven crossings, with 136
MOSFETs. On the 56 us tt cut of the dc deck (trtol 60, 10 ns, breakpoints before the rising edge)
it took 126,877 Newton iterations against 131,185 (3.3 % fewer) and 27,408 time points against
28,103; two pairs of runs side by side gave 311 s against 302 s and 263 s against 291 s of CPU.
The loop's breakpoints already fix the steps through the 3 ns after each rising edge, where the
delay line switches, so few points go. The gain is inside the spread between runs, while the
decision margin fell from 1.45 to 1.00 ns at ss_cold and the non-overlap from 0.74 to 0.61 ns at
ff_cold, so the block stays as it was. A six-cell line put the flop's clock 0.1 ns after the
decision at fs_cold.

## Gear integration, measured and not taken

The dc deck of commit 633ec82 (rst_n at 12 us) was cut at 56 us and run at ff_cold and ss_hot
with the trapezoidal rule of `loop.inc` and with `method=gear` added to its option line, four
runs side by side with one thread each, from the decks that `signoff sim` composed (in a scratch
folder outside the project, not kept). The figures are `oromixedloop.bitstream`'s over the 75
counted clocks that each cut holds.

| Corner, method | CPU (user) | Analysis time | a1_dac | Fit residual | Wrong decisions | DOUT glitches |
|---|---|---|---|---|---|---|
| ff_cold, trapezoidal | 501 s | 434 s | 0.31359 | 0.045 mV | 0 | 0 |
| ff_cold, gear | 557 s | 464 s | 0.31374 | 0.012 mV | 0 | 0 |
| ss_hot, trapezoidal | 437 s | 375 s | 0.18509 | 0.069 mV | 0 | 0 |
| ss_hot, gear | 546 s | 463 s | 0.18495 | 0.013 mV | 0 | 0 |

Gear's residual is four to five times smaller, but it costs 11 % more CPU at ff_cold and 25 % at
ss_hot, so the decks keep the trapezoidal rule.
