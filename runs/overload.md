# Overload burst on transistors

`make overload` runs `benches/overload.sp` at tt (1.8 V, 27 C) on the
schematics: the whole modulator from a supply ramp with +0.25 of full scale,
a burst of +1.2 of full scale from 50 to 75 us (clocks 128 to 192), then
+0.25 again to 126 us. The burst is beyond full scale, so no loop can balance
it and both integrators are expected to saturate. It is run outside CI because
no row judges it.

Run of 2026-12-21 on commit 684968d with the breakpoint clock source of
`benches/loop.inc` (folder `build/overload`), post script
`python -m oromixedloop.overload`:

| Figure | Value |
|---|---|
| Ones density, 64 clocks before the burst | 0.625 |
| Ones density during the burst | 1 |
| Ones density, last 64 clocks | 0.625 |
| Recovery (32-clock density back within 0.05 of 0.625 for good) | 20 clocks after the burst (7.8 us) |
| y1 outputs during the burst and 16 clocks after it | 1.9 % to 101.6 % of the supply |
| y2 outputs, same window | -0.9 % to 109.4 % of the supply |

In the saved differential outputs y2 clips first, about 2 us into the burst
(1.5 to 1.8 V differential), and y1 then ramps to 1.77 V, its rail, by 70 us,
because with the input above full scale the DAC cannot return the current.
When the burst ends, y1 swings to -1.55 V while y2 unwinds, and both are back
in their normal range (y1 within about +-0.4 V, y2 within 0.1 V) about 10 us
after the burst. The loop needs no reset, as the architecture expects.

One finding stays open. While y2 unwinds (76 to 82 us) the y2p output reaches
1.97 V, 0.17 V above vdda, for a few clocks. That is the switched-capacitor
transfer kicking a clipped output beyond the rail. It is inside the junctions'
forward voltage, so nothing conducts, but the output stage and the adder see
it. It does not occur below overload, where every loop run stays within 20 to
80 % of the supply.

Run again with the decks of commit e35c33b (reltol 3e-4 with trtol 23, a 5 ns
ceiling and clock breakpoints every 0.25 ns through both edges; folder
`build/overload` of a copy of the project, niced beside a CI run): densities
0.625, 1 and 0.625, recovery 20 clocks, y1 1.96 to 101.49 %, y2 -0.95 to
109.48 % of the supply, and y2p again reached 1.971 V at 80.86 us. No DOUT
change came more than 300 ns after a rising CLK from 10 us on, the glitch of
`runs/decisions.md`; the overload post script itself does not count them.
