# Block benches at the crossing corners

The modulator is signed off at four corners (tt, ss_cold, ss_hot and ff_cold). The specification's
ranges (1.7 to 1.9 V, -20 to 85 C, process tt, ss, ff, sf and fs, resistors and capacitors both
low or both high) also allow corners that none of the four reaches, such as fast transistors at
85 C and 1.7 V, or slow transistors with low passives. Each block bench (ota1, settle, noise, vref
and timing) was run once at six of these crossings, outside CI. The loop benches (sine, dc and
selftest) were not run.

## Corners

The corners are defined in `runs/crossings.toml`, which includes the locked limits file and adds
its own corners beside the included sign-off corners (`signoff validate` accepts this). It copies
the [library] and block [[bench]] entries of `signoff/oromixedloop.toml`, so every bench runs on
the schematics, and it copies that configuration's block rows (vcm_load, vcm_buffer_pm and the
four timing rows) so that they are judged too. `--corner` replaces each row's own corner list,
so every row is judged at every crossing, including the noise row, which the specification sets
at the hot slow corner only, and the timing rows, which the sign-off configuration judges at
ss_cold and ff_cold only.

| Corner | Process | vdd (V) | temp (C) | res, cap | Why |
|---|---|---|---|---|---|
| ss_cold_rclow | ss | 1.7 | -20 | low | slow transistors at the headroom corner with the largest bias currents |
| ss_hot_rclow | ss | 1.7 | 85 | low | the noise corner with the smallest capacitors |
| ff_hot_low | ff | 1.7 | 85 | low | fast and hot at the low supply |
| ff_cold_rchigh | ff | 1.9 | -20 | high | fast transistors against the largest capacitors and smallest bias currents |
| fs_cold | fs | 1.7 | -20 | high | slow NMOS, fast PMOS, at cold and low supply |
| sf_cold | sf | 1.7 | -20 | high | fast NMOS, slow PMOS, at cold and low supply |

Note that the kit's skewed corners move the lvt PMOS further than ss and ff do. Its threshold
shifts by 155 mV towards fast at fs and by 149 mV towards slow at sf, against 90 mV at ff and ss.
Because every PMOS input pair, load and bias in the analog blocks is lvt, sf_cold is the PMOS
headroom case of the whole range.

## Run

    make crossings

which runs

    signoff sim runs/crossings.toml ota1 settle noise vref timing --corner ss_cold_rclow,ss_hot_rclow,ff_hot_low,ff_cold_rchigh,fs_cold,sf_cold --samples 0 --out build/crossings -j 2

It ran on 2026-12-21 from 07:08 to 07:33 UTC (24 min wall, 48 min CPU) on the 8-core `chip`
machine, shared with other simulations, on commit 684968d. The working tree also held
uncommitted files of other work (the loop benches' clock source in `benches/loop.inc`, new
configuration entries for the overload, model, logic and flow benches, and new scripts and
tests). None of them is read by the five block benches, whose decks, blocks, post scripts and
limits were unchanged from the commit. Every run completed and printed its figures. The command
exits 1, because two rows missed.

## Results

Figures are those of this run, read from `build/crossings/spec/table.md` and the runs' logs.
Misses are in bold.

| Row | Limit | ss_cold_rclow | ss_hot_rclow | ff_hot_low | ff_cold_rchigh | fs_cold | sf_cold |
|---|---|---|---|---|---|---|---|
| noise (uV) | at most 8 | 4.911 | 5.579 | **14.96** | 5.232 | 5.280 | 5.227 |
| noise_stretch (uV) | at most 5, stretch | 4.911 | 5.579 | 14.96 | 5.232 | 5.280 | 5.227 |
| ota1_pm (deg) | at least 55 | 74.23 | 69.00 | 71.61 | 84.54 | 84.23 | 85.60 |
| ota1_cm_overshoot (%) | at most 15 | 0.069 | 0.096 | 0.099 | 0.200 | 0.202 | 0.212 |
| settle (ns) | at most 150 | 26.03 | 30.70 | 32.35 | 43.49 | 43.27 | 43.84 |
| ota2_overshoot (%) | at most 15 | 1.6e-5 | 1.4e-4 | 2.2e-4 | 4.9e-5 | 1.4e-4 | 4.1e-5 |
| ota2_cm (mV) | at most 20 | 8.59 | 6.65 | 19.86 | 8.09 | 9.39 | 3.90 |
| vref_startup (us) | at most 10 | 4.109 | 3.576 | 0.387 | 3.812 | 4.072 | 6.764 |
| vref_overshoot (%) | at most 15 | 6.67 | 2.72 | 2.10 | 2.0e-7 | 5.0e-7 | 4.09 |
| vcm_load (mV) | at most 5 | 2.46 | 3.11 | **7.57** | 2.47 | 2.72 | 2.75 |
| vcm_buffer_pm (deg) | at least 60 | 69.29 | 70.37 | 71.38 | 72.90 | 72.86 | 71.55 |
| timing_decision (ns) | at least 0.3 | 1.436 | 1.815 | 1.436 | 1.115 | 0.898 | 1.850 |
| timing_dout (ns) | at least 0.3 | 0.774 | 0.761 | 0.594 | 0.444 | 0.630 | 0.757 |
| timing_nonoverlap (ns) | at least 0.3 | 1.464 | 1.376 | 1.008 | 0.737 | 1.095 | 1.394 |
| timing_bottom_plate (ns) | at least 0.3 | 0.767 | 0.755 | 0.576 | 0.452 | 0.602 | 0.706 |

The noise stretch goal is missed at every crossing but ss_cold_rclow, as it is at ss_hot in the
sign-off runs. A few figures without a row show how far the corners move the blocks:

| Figure | ss_cold_rclow | ss_hot_rclow | ff_hot_low | ff_cold_rchigh | fs_cold | sf_cold |
|---|---|---|---|---|---|---|
| OTA1 DC gain, ota1.dc_gain_db (dB) | 75.6 | 67.9 | 48.5 | 74.2 | 68.9 | 75.9 |
| DAC current, noise.idac_source_ua (uA) | 76.1 | 72.4 | 68.6 | 54.5 | 55.8 | 55.4 |
| noise_dac_uv (uV) | 3.86 | 4.33 | 14.46 | 4.02 | 4.07 | 4.02 |

## Misses

Both misses and the loss of OTA1 gain are at ff_hot_low, and all three come from lvt PMOS
devices. The fast corner lowers their threshold by 90 mV, which leaves two of them in triode,
and at 85 C the pseudo-resistors, which work at zero gate drive, conduct a hundred times more
than at ss_hot_rclow. The readings below come from operating points of the same decks
at ff_hot_low and ss_hot_rclow, run in `build/crossings/scratch`. No design change was made.

**noise, 14.96 uV at ff_hot_low against at most 8 uV.** The DAC's share rose to 14.46 uV from
4.33 uV at ss_hot_rclow. Of the DAC's output noise power, 89% comes from the channel noise of
the three gate-filter pseudo-resistors of dac_rtz (XMFP 52%, XMFN 28%, XMFC 9%, PMOS lvt W=0.42
L=8 with gate, source and well on the diode node). Their resistance (1/gds) is 0.36 GOhm at
ff_hot_low against 36.5 GOhm at ss_hot_rclow. With the 29 pF MIM on the ibdac line the filter
pole moves from 0.15 Hz to about 15 Hz, and on the vbnc line (7 pF) to about 60 Hz, so the
filters stop working in the 20 Hz to 10 kHz band and the pseudo-resistors' own current noise,
which grows as 1/R, reaches the unit gates. The reference's share rose from 0.05 to 0.62 uV,
probably for the same reason. The specification sets the noise row at the hot slow corner, so
this is not a miss of the specification as written. It does show that the sign-off corners do
not bound the DAC's noise. A pseudo-resistor that keeps its resistance at fast and hot (a
regular-VT or stacked device, or one held slightly off) would be the direction for a fix.

**vcm_load, 7.57 mV at ff_hot_low against at most 5 mV.** The shift is -7.57 mV when 150 uA is
drawn out of vcm and +4.76 mV when it is pushed in (at ss_hot_rclow, -1.28 and +3.11 mV). With
no load, the fast output PMOS XMPO holds its 11.6 uA of quiescent current with gp at 1.524 V,
so the gp pull-up XMBP (PMOS lvt W=6 L=6 on vbpb) has 0.176 V across it against a Vdsat of
0.237 V and is in triode, at 0.98 uA. When vcm sources 150 uA, gp falls to 1.276 V, XMBP
saturates and its current rises to 1.14 uA. The 0.16 uA difference lands on gn and must be
balanced by the error amplifier. Its pair shifts 0.06 uA from XMB2 to XMB1, a difference of
0.12 uA, which at a gm of 16 uS takes about 7 mV of input difference. At ss_hot_rclow XMBP
has 0.335 V across it in idle and is saturated, its current changes by 0.016 uA, and vcm moves
1.3 mV. Keeping XMBP saturated
with gp near the supply (a lower Vdsat, or a class AB bias that places gp lower) would remove
the offset.

## Second run, with regular-VT pseudo-resistors

After the noise miss at ff_hot_low, the three gate-filter pseudo-resistors of dac_rtz (XMFP,
XMFN, XMFC) became regular-VT PMOS of the same size, in the schematic and in the drawn cell
(the layout passed DRC, LVS and extraction through `signoff run signoff/core.toml --only
drc,lvs,pex`). A single such device with gate, source and well on one node and 1 mV across it
measured 153.5 GOhm at ff_hot_low and 153.7 GOhm at ss_hot_rclow, where the drain junction
sets it; the lvt device measured 0.353 and 34.4 GOhm (`.op` of a one-device deck on the
corners' model headers). `make crossings` ran again on 2026-12-21 from 14:34 to 14:46 UTC
in a copy of the working tree after commit ac2c729 that held this change and no other change
to a block bench's deck, block or post script (22 min of CPU, shared with other runs).

| Row | Limit | ss_cold_rclow | ss_hot_rclow | ff_hot_low | ff_cold_rchigh | fs_cold | sf_cold |
|---|---|---|---|---|---|---|---|
| noise (uV) | at most 8 | 4.911 | 5.571 | 6.029 | 5.232 | 5.276 | 5.227 |
| noise_dac_uv (uV) | | 3.861 | 4.323 | 4.707 | 4.016 | 4.069 | 4.024 |
| vcm_load (mV) | at most 5 | 2.461 | 3.115 | **7.570** | 2.475 | 2.715 | 2.750 |

Every other row read within 0.1 % of the first run (ota1_pm 69.00 to 85.60
deg, settle 26.03 to 43.84 ns, ota2_cm 3.90 to 19.86 mV, vref_startup 0.388 to 6.764 us,
vcm_buffer_pm 69.28 to 72.90 deg, timing margins 0.444 ns or more). The noise row is met at
every crossing; vcm_load at ff_hot_low is still missed, as the change does not touch the
buffer. At the sign-off corners the noise bench read 6.06 uV at ss_hot (6.065 before), 5.27 at
ss_cold, 4.90 at ff_cold and 5.42 at tt on the schematics, and 6.055 uV at ss_hot with both
cells extracted.

## vcm_load at ff_hot_low, attempt 1

`runs/vcm_load_attempt1.patch` doubles the vcm buffer's error-amplifier tail (XMBT W=12 to
24) and rescales its mirror loads for the new currents (XMB3 W=4.55 to 9.1, XMB4 W=8 to 12),
so that the pair's gm takes the 0.16 uA that XMBP's triode shift puts on gn with a smaller
input difference. Run with `signoff sim runs/crossings.toml vref --corner ff_hot_low
--samples 0` in a patched copy of commit 3af9507's tree, beside a CI run: vcm_load 5.71 mV
(7.57 before, limit 5), vcm_buffer_pm 67.0 deg (71.4 before), and vcm at idle 0.5920 V against
0.6035 V before, a new offset of -8 mV from the untrimmed load ratio. The gm rose by less than
the current, since the pair moves out of weak inversion, and the miss remains; the patch was not
taken. The cure that the first reading points to, a pull-up that stays saturated with gp near
the supply (its own low-overdrive bias, or a class AB bias that places gp lower), was not tried.

## Near the limit and without a row

- ota2_cm reads 19.86 mV at ff_hot_low against at most 20 mV, about twice its worst sign-off
  value (9.7 mV at ss_cold in the first whole run of "Whole sign-off runs"). Its cause was not
  looked into. We suspect leakage on the switched-capacitor common-mode feedback's floating
  nodes at fast and hot, which would also explain why only this corner moves.
- OTA1's DC gain falls to 48.5 dB at ff_hot_low. The input pair XM1 and XM2 of ota_miller has
  134 mV across it against a Vdsat of 150 mV, so it is in triode (gds 96 uS against 10.5 uS at
  ss_hot_rclow). The fast lvt PMOS places the tail at 0.99 V while the NMOS loads hold the
  drains at 0.85 V. The phase margin still holds (71.6 deg). The loop benches were not run at
  this corner, so the effect on ones density and SNDR is not known.
- vref_startup reaches 6.76 us at sf_cold, within its 10 us but three times the worst sign-off
  value (2.05 us at ss_cold).

## Not run

The loop benches and the mismatch samples were not run at any crossing. fs and sf were run at
cold only. Because fs moves the lvt PMOS threshold further towards fast than ff does (155 mV
against 90 mV), an fs corner at 85 C and 1.7 V is likely to be worse than ff_hot_low for all
three findings above and should be the next crossing to run.

## Third run, with fs_hot_low and the fixes for fast, hot and 1.7 V

The crossing ff_hot_low is now the locked sign-off corner ff_hot, so it left
`runs/crossings.toml` and `make crossings` names ff_hot from the included corner list.
A new crossing, fs_hot_low (fs, 1.7 V, 85 C, res and cap low), takes the kit's fastest lvt
PMOS to the low supply and 85 C. The file also holds the three OTA1 saturation rows of the
sign-off configuration and one row of its own, ota1_gain_crossing. Its bound of 69.9 dB is
the ota1 bench's DC gain at tt (75.9 dB on commit d50ad9c) less 6 dB, because a row cannot
read another corner's figure. The bound must be moved whenever the tt figure moves.

The blocks changed before this run, each with its reason in the block's design notes:

| Block | Change |
|---|---|
| ota_miller | input pair wells on vdda, loads W=150 (6 fingers), second-stage tail W=640 L=1, its diode W=16 L=1 and the CMFB tail W=64 L=1 |
| vref_vi | vcm buffer pull-up XMBP W=64 L=8 on its own diode (XMBU W=134 L=8, fed by XMNU), XMPO and XMD3 at L=1 |
| integrator2 | PMOS of the sampling and left-plate switches (XMS1PP, XMS1NP, XMS2PP, XMS2NP) at L=0.5 |
| ota_folded | top sources XM9 and XM10 at W=24.8 |

`make crossings` ran on 2026-12-21 from 22:59 to 23:16 UTC on commit 5b52e32, with no
other change in the tree: 33 min of CPU (1,994 s, user and system time of the make command
and its children) and 17 min of wall time at -j 2, on the `chip` machine shared with other
simulations. Every run completed, and the command exited 0.

| Row | Limit | ss_cold_rclow | ss_hot_rclow | ff_hot | fs_hot_low | ff_cold_rchigh | fs_cold | sf_cold |
|---|---|---|---|---|---|---|---|---|
| noise (uV) | at most 8 | 4.869 | 5.569 | 5.546 | 5.614 | 5.159 | 5.207 | 5.188 |
| noise_stretch (uV) | at most 5, stretch | 4.869 | **5.569** | **5.546** | **5.614** | **5.159** | **5.207** | **5.188** |
| ota1_pm (deg) | at least 55 | 74.48 | 69.07 | 69.02 | 68.58 | 85.05 | 84.55 | 85.44 |
| ota1_cm_overshoot (%) | at most 15 | 0.088 | 0.118 | 0.105 | 0.107 | 0.210 | 0.217 | 0.245 |
| ota1_pair_margin (mV) | at least 50 | 546.0 | 402.4 | 285.5 | 193.8 | 480.9 | 354.4 | 654.7 |
| ota1_tail1_margin (mV) | at least 50 | 94.6 | 190.8 | 304.2 | 344.3 | 415.0 | 283.9 | 98.4 |
| ota1_tail2_margin (mV) | at least 50 | 74.4 | 63.8 | 75.4 | 67.7 | 85.4 | 77.7 | 79.9 |
| ota1_gain_crossing (dB) | at least 69.9 | 76.06 | 75.44 | 74.57 | 72.32 | 76.24 | 75.69 | 75.66 |
| settle (ns) | at most 150 | 26.14 | 30.77 | 32.42 | 32.36 | 43.48 | 43.35 | 43.86 |
| ota2_overshoot (%) | at most 15 | 6.8e-5 | 8.7e-5 | 2.0e-5 | 1.7e-4 | 1.4e-4 | 1.4e-5 | 1.2e-5 |
| ota2_cm (mV) | at most 20 | 12.31 | 2.00 | 15.05 | 7.07 | 3.42 | 13.32 | 5.42 |
| vref_startup (us) | at most 10 | 4.00 | 3.56 | 0.394 | 1.158 | 3.84 | 4.06 | 6.73 |
| vref_overshoot (%) | at most 15 | 6.62 | 2.67 | 2.02 | 6.13 | 2.0e-7 | 5.0e-7 | 4.08 |
| vcm_load (mV) | at most 5 | 2.56 | 3.09 | 3.17 | 3.77 | 2.67 | 2.78 | 2.87 |
| vcm_buffer_pm (deg) | at least 60 | 67.20 | 67.83 | 70.70 | 70.17 | 72.63 | 71.12 | 69.66 |
| timing_decision (ns) | at least 0.3 | 1.439 | 1.816 | 1.436 | 1.358 | 1.115 | 0.898 | 1.841 |
| timing_dout (ns) | at least 0.3 | 0.775 | 0.760 | 0.592 | 0.644 | 0.445 | 0.627 | 0.763 |
| timing_nonoverlap (ns) | at least 0.3 | 1.457 | 1.368 | 0.999 | 1.095 | 0.733 | 1.085 | 1.386 |
| timing_bottom_plate (ns) | at least 0.3 | 0.775 | 0.763 | 0.576 | 0.631 | 0.453 | 0.606 | 0.715 |

Every row is met but the noise stretch goal, which is missed at every crossing but
ss_cold_rclow, as before. The DC gain at fs_hot_low is 3.6 dB below its figure at tt. Figures
of the same run without a row:

| Figure | ss_cold_rclow | ss_hot_rclow | ff_hot | fs_hot_low | ff_cold_rchigh | fs_cold | sf_cold |
|---|---|---|---|---|---|---|---|
| vcm at idle, vref.vcm_v (V) | 0.5960 | 0.5972 | 0.5969 | 0.5784 | 0.6045 | 0.6010 | 0.5963 |
| reference error, vref.vref_err_mv (mV) | -2.50 | -2.16 | -3.50 | -20.71 | -0.05 | -1.94 | -2.27 |
| pull-up margin, vref.pullup_margin_mv (mV) | 554 | 342 | 175 | 109 | 380 | 313 | 605 |
| vcm excursion on a 150 uA step, vref.vcm_peak_mv (mV) | 230 | 281 | 288 | 297 | 246 | 255 | 240 |
| OTA1 noise share, noise.noise_ota_uv (uV) | 2.23 | 2.58 | 2.59 | 2.60 | 2.31 | 2.34 | 2.37 |
| OTA1 crossover, ota1.gbw_mhz (MHz) | 37.5 | 28.2 | 27.8 | 26.5 | 27.4 | 25.4 | 25.5 |

## Open after the third run

- The reference amplifier's input pair (XMA1, XMA2 of vref_vi, lvt PMOS at 0.5 V) leaves
  saturation at fs_hot_low, as OTA1's pair did. An operating point of the schematic at
  fs_hot_low, run outside the benches on the reference as it stands since commit fe2c843,
  gave XMA1 62 mV across it against 115 mV of Vdsat. rref_a then sits
  20.7 mV below 0.5 V, so Iref and the DAC current are 4% low, and vcm, which follows Iref
  through its own resistor, is 0.578 V. At ff_hot the pair keeps 39 mV and the error is
  -3.5 mV. No row reads either figure.
- The vcm buffer's first excursion on a 150 uA step grew with the longer output devices,
  for example from 194 mV (commit fe2c843) to 244 mV (commit 1197352) in the vref bench at
  ss_cold. vcm still settles without a second swing, and no row reads it.
- ota2_cm is 15.05 mV at ff_hot and 13.32 mV at fs_cold. The rest of that error is the
  folded OTA's mirror balance, which moves with the PMOS mirrors' Vsd.
- The loop benches and the mismatch samples were not run at any crossing.

## Fourth run, with the reference amplifier mended for fs_hot_low

The reference amplifier of vref_vi (lvt PMOS pair at 0.5 V) had left saturation at fs_hot_low,
as "Open after the third run" records. Its design notes give the cause and the fix, in short:

| Device | Before | Now |
|---|---|---|
| XMA3, XMA4 (loads) | W=40 L=16 over 19 kOhm | W=80 L=16 over 10 kOhm |
| XMP0A, XMP0B (pass devices) | lvt, W=84 L=2, 4.8 kOhm source resistors | regular-VT, W=168 L=2, no resistors |
| XCC, XRZ (compensation) | 20 pF and 4 kOhm from pgate to vdda | the same from pgate to ngate (Miller) |

The vref bench now prints the pair's and the tail's saturation margins (Vds - Vdsat from the
kit's model at the operating point, the pair's worse side) and the magnitude of the reference
error, vref_err_abs_mv. Three rows hold them in the sign-off configuration and in
`runs/crossings.toml`: vref_pair_margin and vref_tail_margin at 50 mV or more, the bound of the
OTA1 rows, and vref_error at 5 mV or less, which is 1 % of full scale since the DAC current
follows the error one for one.

`make crossings` ran on 2026-12-21 from 23:29 to 23:50 UTC on commit c6c27f1, with no other
change in the tree: 42 min of CPU (2,514 s, user and system time of the make command and its
children) and 21 min of wall time at -j 2, on the machine shared with other simulations. Every
run completed, and the command exited 0.

| Row | Limit | ss_cold_rclow | ss_hot_rclow | ff_hot | fs_hot_low | ff_cold_rchigh | fs_cold | sf_cold |
|---|---|---|---|---|---|---|---|---|
| noise (uV) | at most 8 | 4.883 | 5.585 | 5.556 | 5.616 | 5.163 | 5.216 | 5.195 |
| noise_stretch (uV) | at most 5, stretch | 4.883 | **5.585** | **5.556** | **5.616** | **5.163** | **5.216** | **5.195** |
| ota1_pm (deg) | at least 55 | 73.70 | 68.39 | 68.41 | 67.99 | 84.38 | 83.89 | 84.84 |
| ota1_cm_overshoot (%) | at most 15 | 0.088 | 0.119 | 0.106 | 0.105 | 0.204 | 0.209 | 0.235 |
| ota1_pair_margin (mV) | at least 50 | 545.8 | 402.1 | 284.9 | 189.9 | 480.9 | 354.3 | 654.6 |
| ota1_tail1_margin (mV) | at least 50 | 94.4 | 190.3 | 303.0 | 336.5 | 415.0 | 283.7 | 98.2 |
| ota1_tail2_margin (mV) | at least 50 | 74.4 | 63.8 | 75.5 | 68.0 | 85.4 | 77.7 | 79.9 |
| ota1_gain_crossing (dB) | at least 69.9 | 76.07 | 75.45 | 74.58 | 72.22 | 76.24 | 75.69 | 75.67 |
| settle (ns) | at most 150 | 26.11 | 30.69 | 32.27 | 31.47 | 43.48 | 43.34 | 43.82 |
| ota2_overshoot (%) | at most 15 | 2.5e-5 | 1.9e-4 | 1.2e-5 | 2.2e-4 | 1.2e-4 | 1.1e-4 | 2.9e-5 |
| ota2_cm (mV) | at most 20 | 12.53 | 1.19 | 14.49 | 6.98 | 2.84 | 13.64 | 7.22 |
| vref_startup (us) | at most 10 | 4.59 | 3.55 | 2.34 | 1.10 | 4.42 | 4.96 | 7.18 |
| vref_overshoot (%) | at most 15 | 3.6e-6 | 4.0e-7 | 2.0e-7 | 2.0e-7 | 1.0e-7 | 2.0e-7 | 1.0e-6 |
| vcm_load (mV) | at most 5 | 2.56 | 3.08 | 3.16 | 3.64 | 2.67 | 2.77 | 2.87 |
| vcm_buffer_pm (deg) | at least 60 | 67.52 | 68.15 | 70.93 | 70.50 | 72.80 | 71.36 | 69.86 |
| timing_decision (ns) | at least 0.3 | 1.432 | 1.814 | 1.433 | 1.353 | 1.114 | 0.900 | 1.855 |
| timing_dout (ns) | at least 0.3 | 0.778 | 0.761 | 0.592 | 0.643 | 0.445 | 0.626 | 0.760 |
| timing_nonoverlap (ns) | at least 0.3 | 1.451 | 1.369 | 0.998 | 1.097 | 0.734 | 1.082 | 1.386 |
| timing_bottom_plate (ns) | at least 0.3 | 0.775 | 0.763 | 0.576 | 0.630 | 0.452 | 0.605 | 0.715 |
| vref_pair_margin (mV) | at least 50 | 466.9 | 334.5 | 228.9 | 132.1 | 393.4 | 278.8 | 570.4 |
| vref_tail_margin (mV) | at least 50 | 270.6 | 379.1 | 494.3 | 531.4 | 587.3 | 458.9 | 264.6 |
| vref_error (mV) | at most 5 | 1.603 | 0.565 | 0.242 | 0.680 | 0.078 | 1.252 | 1.331 |

Every row is met but the noise stretch goal, which is missed at every crossing but
ss_cold_rclow, as in the third run. At fs_hot_low the reference now forces 0.49932 V
(-0.68 mV against -20.71 mV in the third run), so the DAC current (70.95 uA there) no longer
loses 4 %, and vcm reads 0.6021 V. The OTA1 rows moved slightly at that corner because the
integrator's bias follows Iref, for example the DC gain from 72.32 to 72.22 dB. vref_startup
grew at five crossings, most at ff_hot (0.39 to 2.34 us) and sf_cold (6.73 to 7.18 us). Its
cause was not looked into. We suspect the Miller capacitor, which the loop must now charge
through the tail while the tail's own bias is still starting. Figures of the same run without
a row:

| Figure | ss_cold_rclow | ss_hot_rclow | ff_hot | fs_hot_low | ff_cold_rchigh | fs_cold | sf_cold |
|---|---|---|---|---|---|---|---|
| vcm at idle, vref.vcm_v (V) | 0.5970 | 0.5991 | 0.6008 | 0.6021 | 0.6047 | 0.6018 | 0.5974 |
| signed reference error, vref.vref_err_mv (mV) | -1.60 | -0.56 | -0.24 | -0.68 | +0.08 | -1.25 | -1.33 |
| vref_vi supply current, vref.ivdda_ua (uA) | 200.5 | 191.6 | 190.0 | 191.2 | 150.5 | 150.2 | 149.4 |
| reference's noise share, noise.noise_ref_uv (uV) | 0.017 | 0.046 | 0.036 | 0.040 | 0.014 | 0.013 | 0.014 |

At the five sign-off corners the vref and noise benches were run one corner at a time on
commit 90469ff, whose circuit is that of c6c27f1:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vref_pair_margin (mV) | 378.9 | 480.2 | 351.3 | 392.7 | 228.9 |
| vref_tail_margin (mV) | 480.8 | 302.1 | 418.3 | 553.2 | 494.3 |
| vref_error (mV) | 0.274 | 1.423 | 0.249 | 0.168 | 0.242 |
| vref_startup (us) | 4.01 | 6.75 | 5.42 | 2.58 | 2.34 |
| vref_overshoot (%) | 2.0e-7 | 1.5e-6 | 2.0e-7 | 1.0e-7 | 2.0e-7 |
| vcm_load (mV) | 2.89 | 2.86 | 3.41 | 2.39 | 3.16 |
| vcm_buffer_pm (deg) | 70.91 | 68.99 | 69.47 | 71.22 | 70.93 |
| vref_vi supply current (uA) | 168.2 | 150.4 | 143.8 | 200.4 | 190.0 |
| noise (uV) | 5.393 | 5.233 | 6.074 | 4.828 | 5.556 |

The noise row reads 6.074 uV at ss_hot against 6.075 before the change, and the reference's
share of it stays at 0.026 uV. vref_startup at ss_cold is 6.75 us against 6.44 us before.

## Open after the fourth run

- vref_vi draws 168.2 uA at tt (vref bench, commit 90469ff) against its budget of 145 uA. Iref
  (125 uA at tt) flows from vdda, so only 43 uA of the rest can be cut. The change did not move
  the figure, and no reduction was tried.
- The reference amplifier's input-referred density at ss_hot, from a .noise deck outside the
  benches with the reference alone on its Rref (commit 90469ff), is 17.4 nV/rtHz at 10 kHz and
  42 nV/rtHz at 100 Hz, against 16.0 and 42 before. The pair gives most of it (9.7 nV/rtHz a
  side at 10 kHz). The DAC's gate filters keep it out of the noise row, as the share above shows.
- The loop benches and the mismatch samples were not run at any crossing, and the new rows were
  not run with mismatch.

## Fifth run: the DAC's lines bench

The lines bench, which the sign-off configuration runs at the five corners since the DAC's
filtered lines and margins were mended, was added to `runs/crossings.toml` with its rows and
run at the seven crossings on commit 1c6e4c0, which holds the OTA1, vcm buffer, reference and
DAC changes of the runs above and the redrawn integrator:

    signoff sim runs/crossings.toml lines --corner ss_cold_rclow,ss_hot_rclow,ff_hot,fs_hot_low,ff_cold_rchigh,fs_cold,sf_cold --samples 0 --out build/crossings_lines -j 7

It took 98 s wall and 618 s of CPU on the 8-core machine, and exits 1 because two rows missed.

| Row | Limit | ss_cold_rclow | ss_hot_rclow | ff_hot | fs_hot_low | ff_cold_rchigh | fs_cold | sf_cold |
|---|---|---|---|---|---|---|---|---|
| lines_idac_settled (%) | within 0.5 | 1.1e-4 | 1.2e-4 | 7.2e-6 | -3.0e-4 | 7.5e-5 | 7.1e-5 | 7.8e-5 |
| lines_idac_capture (%) | within 0.5 | 0.0198 | 0.0235 | 0.0214 | 0.0215 | 0.0167 | 0.0147 | 0.0122 |
| lines_release (us) | at most 17 | 5.33 | 5.63 | 6.02 | 5.82 | 10.15 | 9.32 | 9.33 |
| dac_sink_cascode_edge (mV) | at least 0 | **-0.11** | **-14.25** | 11.04 | 2.23 | 95.35 | 70.43 | 24.79 |
| dac_sink_unit (mV) | at least 0 | 42.16 | 42.34 | 43.04 | 41.64 | 36.07 | 34.84 | 36.09 |
| dac_source_unit (mV) | at least 0 | 66.01 | 40.44 | 45.27 | 37.61 | 100.14 | 88.96 | 77.82 |
| dac_vbpc_sink (mV) | at least 0 | **-16.64** | 75.39 | 217.93 | 268.09 | 347.42 | 207.05 | **-21.19** |

Two DAC margins miss at crossings, and neither was mended in this run:

- The sink cascode XMNC leaves saturation on the virtual ground's dips at the DAC's edges with
  low passives at slow and cold or hot: -14.3 mV at ss_hot_rclow, -0.1 mV at ss_cold_rclow. The
  dip itself is 57 to 71 mV over the crossings; the low resistors raise Idac (76.2 and 72.6 uA
  there against 54.5 to 55.8 uA with high ones), which takes the room from the cascode.
- The vbpc sink XMNW is in triode at sf_cold (-21.2 mV) and at ss_cold_rclow (-16.6 mV), the
  slow-NMOS and cold cases, where it has 14 mV at ss_cold.

Both rows are met at the five sign-off corners, where the worst margins are 11.0 mV for the
cascode on edges at ff_hot and 14.3 mV for XMNW at ss_cold (lines bench at commit 6098fd2,
whose circuit is that of 1c6e4c0). The
misses are on `signoff/pending` (crossings_dac_margins). The loop benches, which would show
whether a cascode in triode for part of a DAC edge moves the DAC's charge, were not run at
these crossings.
