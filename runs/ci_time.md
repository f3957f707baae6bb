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
