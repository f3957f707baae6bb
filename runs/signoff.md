# Whole sign-off runs

Each entry is one `signoff run signoff/oromixedloop.toml` of the whole
configuration, with where it ran, how long it took and what it said.

## 2026-12-20, first whole run

Working tree between commits 306b579 and 1337b40, on the 8-core `chip`
machine, alone but for one scratch ngspice run. 3,200 s wall, 20,345 s of CPU.
Verdict SIGNOFF FAIL: the noise row (10.09 uV at ss_hot) was not yet on
`signoff/pending`; every other failure was a pending row. During the run the
sine deck was cut from 700 to 512 clocks and the self-test deck from 400 to
370; the sine runs had already started on 700 clocks and the later self-test
samples ran on 370.

| Row | Worst | Where |
|---|---|---|
| ones_density | 0.6172 | ss_hot |
| ones_density_mismatch | 0.6211 | tt, every sample |
| tone | -3.218 dBFS | tt |
| swing_low | 32.1 % | ff_cold |
| swing_high | 69.6 % | ff_cold |
| analog_power | 1.733 mW | tt |
| selftest_count | 158 | ss_hot |
| selftest_pass | 1 | every corner |
| selftest_mismatch | 154 | tt sample 4 |
| noise | 10.09 uV (missed) | ss_hot |
| ota1_pm | 73.3 deg | ff_cold |
| ota1_cm_overshoot | 0.27 % | ss_hot |
| settle | 49.9 ns | ss_hot |
| ota2_overshoot | 0.0003 % | ss_hot |
| ota2_cm | 9.7 mV | ss_cold |
| vref_startup | 2.05 us | ss_cold |
| vref_overshoot | 5.9 % | ff_cold |
| ones_density_input_cm | 0.6211 | tt, both ends |
| selftest_count_input_cm | 158 | tt, both ends |
| vcm_load | 3.38 mV | ss_hot |

The planted Miller-capacitor fault failed ota1_pm, as it must (faults check
passed, 22 s). The longest single runs were the sine runs, about 25 minutes
each with eight runs sharing the cores.

## 2026-12-20, CI run

`.ci/run` in a clean clone of commit 22002d8 (`CI=true`, empty HOME), on the
8-core `chip` machine with nothing else running: 2,518 s from start to end,
verdict SIGNOFF OPEN, exit 0. Every failed item was on `signoff/pending`: the
noise row (10.09 uV at ss_hot), and the model, logic and flow rows that have
no bench yet. The faults check passed (the Miller-capacitor fault failed
ota1_pm, 21 s). Every measured figure equals the first whole run's above, to
the digits printed: the loop runs are deterministic, and the first run's sine
post script had already read only the first 512 clocks.

## 2026-12-20, CI run of ff83967

`.ci/run` in a clean clone of commit ff83967 beside `../shared` (`CI=true`,
empty HOME): 2,137 s from start to end, verdict SIGNOFF OPEN, exit 0, the
same open items as above, faults check passed (22 s). Every measured figure
equals the run of 22002d8; the commits between changed documents, a comment
in the clock block and the pending list. At tt the ota1 bench read 624 uA for
integrator1 with its DAC and the vref bench 168 uA for vref_vi.

## 2026-12-21, CI runs of the drawn cells

`.ci/run` in a clean clone of commit 3e96e95 beside `../shared` (`CI=true`,
empty HOME), with integrator1 and dac_rtz simulated from their extractions in
every bench of `signoff/oromixedloop.toml`. `signoff/core.toml` passed its
drawn checks (DRC 264 s, LVS 42 s, extraction 39 s, OTA1 phase margin at the
four corners, layout fault caught). The eight first dc runs of the models
configuration had used about 24 minutes of CPU each after 28 minutes, against
about 11 minutes on the schematics, which put the whole run near two hours, and
the run was stopped there. The loop benches went back to the schematics in
commit 85c7975; the extractions are judged in `signoff/core.toml`.

`.ci/run` in a clean clone of commit 85c7975, started at 04:37 on the 8-core
`chip` machine. `signoff run signoff/core.toml` ended SIGNOFF FAIL on its noise
row, which signoff holds open while the bench contains undrawn blocks; the
pending row added in commit 54ba646 makes it SIGNOFF OPEN (a separate
`signoff run signoff/core.toml -j 2` in a clean clone of 54ba646, exit 0).
Its figures:

| Row | Worst | Where |
|---|---|---|
| ota1_pm (extracted) | 61.5 deg (73.4 deg best) | ff_cold (ss_cold) |
| noise (integrator1 and dac_rtz extracted) | 6.059 uV | ss_hot |
| integrator1.area_um2 | 215,162 um2 | |
| dac_rtz.area_um2 | 251,280 um2 | |

The dc runs of the models configuration in the same CI run, read from their
post scripts (the decision counts after commit 68676a3's offset fit, run on
the same tables by hand):

| Run | ones_density | swing low / high % | wrong_decisions | comparator offset mV |
|---|---|---|---|---|
| tt | 0.6211 | 39.25 / 62.21 | 0 | 0.05 |
| ss_cold | 0.6211 | 39.99 / 61.15 | 0 | -0.05 |
| ss_hot | 0.6211 | 39.78 / 61.80 | 0 | 0.45 |
| ff_cold | 0.6250 | 35.34 / 66.05 | 1 (-36.5 mV) | 0.65 |
| tt sample 1 | 0.6211 | 38.51 / 62.48 | 0 (14 before the fit) | -10.5 |
| tt sample 2 | 0.6211 | 39.09 / 63.45 | 0 (16) | 12.1 |
| tt sample 3 | 0.6211 | 38.30 / 62.60 | 0 (42) | -26.95 |
| tt sample 4 | 0.6172 | 39.19 / 62.58 | 0 (5) | 4.1 |

Under mismatch the comparator's own offset reaches 27 mV, which the first
count took for wrong decisions; the loop's gain makes it harmless to the
density. The dc runs took about 20 minutes of CPU each with eight runs
sharing the cores (1.62 s a clock in the first landing's idle run). Later runs of the same CI run, read from their post scripts: selftest count
159, 159, 158 and 160 with pass 1 at tt, ss_cold, ss_hot and ff_cold, with 0
wrong decisions except 1 at ff_cold (0.2 mV fitted offset); sine at tt tone
-3.27 dBFS, swings 37.4 / 63.9 %, analog power 1.782 mW, 0 wrong decisions;
sine at ss_hot swings 39.9 / 61.5 %, at ss_cold 39.5 / 61.6 %, at ff_cold
32.0 / 69.3 % with 1 wrong decision (tone -3.17 to -3.29 dBFS); noise at
ss_hot 6.065 uV on the schematics. The mismatch and common-mode runs and the
block benches had not finished when this entry was
written; their figures are in that run's
`build/signoff/oromixedloop/spec/table.md`.

## 2026-12-21, CI run of commit f78dfff

`.ci/run` in a clean clone of f78dfff with an empty HOME and `../shared`
beside it, on the 8-core `chip` machine with nothing else running: 112.8
minutes wall, 669 minutes of CPU, exit 0. `signoff/oromixedloop.toml` ended
SIGNOFF PASS (spec 39 of 39 rows in 5,150 s, faults 3 of 3 in 1,551 s);
`signoff/core.toml`, run beside it, ended SIGNOFF OPEN on its noise row alone
(6.059 uV at ss_hot against 8, held open by signoff while the bench has
undrawn blocks). The datasheet, `doc/sine_tt.png` and the README's results
come from this run.

| Row | Worst | Where |
|---|---|---|
| sndr (model) | 86.19 dB (86.19 to 86.29) | ss_hot |
| model_agreement | 0 (densities equal at every corner) | every corner |
| ones_density | 0.6211 to 0.6250 | tt, ff_cold |
| ones_density_mismatch | 0.6211 in every sample | tt |
| tone | -3.27 dBFS | tt |
| swing_low / swing_high | 35.3 % / 66.2 % | ff_cold |
| analog_power | 1.782 mW | tt |
| selftest_count, pass | 158 to 159, 1 | ss_hot, every corner |
| selftest_mismatch | 158 to 159 | tt sample 4 |
| selftest_count_input_cm | 159 to 160 | tt vicm 0.63, 0.57 |
| decisions_* | 0 in every run, mismatch and common-mode runs included | |
| ota1_pm (schematic / extracted) | 72.8 / 61.5 deg | ff_cold |
| noise (schematic / extracted) | 6.065 / 6.059 uV | ss_hot |
| settle | 50.7 ns | ss_hot |
| ota2_cm | 10.4 mV | ss_cold |
| vref_startup | 6.46 us | ss_cold |
| vref_overshoot | 5.1 % | ff_cold |
| vcm_load / vcm_buffer_pm | 3.38 mV / 70.8 deg | ss_hot / ss_cold |
| timing margins | decision 1.12, DOUT 0.44, non-overlap 0.74, bottom plate 0.45 ns | ff_cold |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | |
| flow | 0 violations, setup slack 347.5 ns, hold slack 0.203 ns | fast corner |

Comparator offsets fitted in the mismatch samples were -26.9 to +12.0 mV. The
self-test count, which spread from 154 to 162 over the four samples in the
first landing, now reads 158 or 159 in every sample, and the dc density 0.6211
in every sample: the spread came from the wrong decisions. The four model
benches took 24.7 to 26.3 minutes of CPU each, about half of it the dc deck
on transistors. The faults check ran the model bench twice on the adder fault (62.47 dB at
ss_cold, 62.50 dB at ss_hot, so `sndr` caught it) after every other run had
ended, which alone added about 25 minutes.

## 2026-12-21, CI run of commit ac2c729

`.ci/run` in a clean clone of ac2c729 with an empty HOME and `../shared`
beside it, on the 8-core `chip` machine, timed by `/usr/bin/time -v`: 36.2
minutes wall, 239 minutes of CPU, exit 0. A DRC run and two short noise runs
of another copy shared the machine for about ten of those minutes.
`signoff/oromixedloop.toml` ended SIGNOFF PASS (spec 39 of 39 rows in 1,843 s,
faults 3 of 3 in 260 s); `signoff/core.toml`, run beside it, ended SIGNOFF
OPEN on its three rows that signoff holds open while their benches hold
undrawn blocks (spec 5 of 8 in 1,020 s, DRC 392 s, LVS 62 s, extraction 59 s,
layout fault 41 s). Against the run of f78dfff (112.8 minutes, 669 minutes of
CPU) the loop decks ran at reltol 1e-3 in place of 3e-4, and the model bench
ran its dc deck beside its block decks, which cut the faults check from 1,551
to 260 s.

| Row | Worst | Where |
|---|---|---|
| sndr (model) | 86.19 dB (86.19 to 86.29) | ss_hot |
| model_agreement | 0.0039 (0 at tt, ss_cold and ff_cold) | ss_hot |
| ones_density, mismatch, input common mode | 0.6211 in every run | |
| tone | -3.34 dBFS | tt |
| swing_low / swing_high | 35.67 % / 65.96 % | ff_cold |
| analog_power | 1.782 mW | tt |
| selftest_count, pass | 158 to 160, 1 | ss_cold, ss_hot |
| selftest_mismatch | 155 to 159 | tt sample 3 |
| selftest_count_input_cm | 158 to 160 | tt vicm 0.57, 0.63 |
| decisions_* | 0 in every run | |
| ota1_pm (schematic / extracted) | 72.8 / 61.5 deg | ff_cold |
| noise (schematic / extracted) | 6.065 / 6.059 uV | ss_hot |
| ones_density, decisions_dc (extracted, held open) | 0.6211, 0 | tt |
| settle | 50.7 ns | ss_hot |
| ota2_cm | 10.4 mV | ss_cold |
| vref_startup | 6.46 us | ss_cold |
| vcm_load / vcm_buffer_pm | 3.38 mV / 70.8 deg | ss_hot / ss_cold |
| timing margins | decision 1.12, DOUT 0.44, non-overlap 0.74, bottom plate 0.45 ns | ff_cold |
| logic_bench, logic_reset, flow | 0, 0, 0 violations (setup 347.5 ns, hold 0.203 ns) | |

The dc runs took 671 to 742 s each in the first wave, when the four dc
runs, the four model benches with two ngspice processes each and the core
configuration's runs shared the eight cores. The self-test count of mismatch
sample 3 read 155, where the run of f78dfff at reltol 3e-4 read 158 or 159 in
every sample.

## 2026-12-21, CI run of commit 3af9507

`.ci/run` in a clean clone of 3af9507 as above: 47.3 minutes wall, 300
minutes of CPU, exit 2. `signoff/oromixedloop.toml` ended SIGNOFF FAIL on one
row, `decisions_dc_input_cm`, which read 1 at tt vicm 0.63 (spec 45 of 46 rows
in 2,373 s, faults 3 of 3 in 394 s); the decision went against the adder's
difference by 1.2 mV, and `runs/decisions.md` gives its cause, the Newton
tolerance at reltol 1e-3. `signoff/core.toml` ended SIGNOFF OPEN on its four
held rows (spec 6 of 10 in 1,148 s, DRC 324 s, LVS 64 s, extraction 61 s,
layout fault 46 s). A niced overload run of another copy shared the machine.

Every other row was met. With the 5 ns ceiling and the 0.25 ns breakpoints,
`dout_glitches` read 0 in all 28 loop runs, and the self-test count read 158
to 160 in every run, mismatch samples included (160 in sample 3, 155 in the
run of ac2c729). SNDR (model) 86.16 dB at ss_hot and 86.34 dB at ss_cold,
model_agreement 0 at every corner, ones density 0.6211 everywhere but 0.6250
in mismatch sample 3, tone -3.24 dBFS, swings 35.82 / 65.87 % at ff_cold,
analog power 1.782 mW, noise 6.06 uV on the schematics and 6.055 uV with
both cells extracted, and in the core configuration's extracted dc run
ones density 0.6211 with 0 wrong decisions and 0 glitches.

## 2026-12-21, CI run of commit e35c33b

`.ci/run` in a clean clone of e35c33b as above: 55.3 minutes wall, 350
minutes of CPU, exit 0. An overload run of another copy, niced, shared the
machine for the first 47 minutes, and two validation runs of the loop decks its
first six.
`signoff/oromixedloop.toml` ended SIGNOFF PASS (spec 46 of 46 rows in 2,823
s, faults 3 of 3 in 430 s; the adder fault read 62.40 dB at ss_cold and 63.06
dB at ss_hot); `signoff/core.toml` ended SIGNOFF OPEN on its four held rows
(spec 6 of 10 in 1,261 s, DRC 355 s, LVS 64 s, extraction 60 s, layout fault
42 s). The datasheet, `doc/sine_tt.png` and the README's results come from
this run.

| Row | Worst | Where |
|---|---|---|
| sndr (model) | 86.16 dB (86.16 to 86.34) | ss_hot |
| model_agreement | 0.0039 (0 at tt, ss_cold and ff_cold) | ss_hot |
| ones_density, mismatch, input common mode | 0.6211 to 0.6250 | 0.6250 at ff_cold and tt sample 3 |
| tone | -3.26 dBFS | tt |
| swing_low / swing_high | 34.20 % / 67.08 % | ff_cold |
| analog_power | 1.782 mW | tt |
| selftest_count, mismatch, input common mode, pass | 158 to 160, 1 | 158 at ss_hot, tt sample 4 and tt vicm 0.63 |
| decisions_*, glitches_* | 0 in every run | |
| ota1_pm (schematic / extracted) | 72.8 / 61.5 deg | ff_cold |
| noise (schematic / extracted) | 6.06 / 6.055 uV | ss_hot |
| ones_density, decisions_dc, glitches_dc (extracted, held open) | 0.6211, 0, 0 | tt |
| settle | 50.7 ns | ss_hot |
| ota2_cm | 10.4 mV | ss_cold |
| vref_startup | 6.46 us | ss_cold |
| vcm_load / vcm_buffer_pm | 3.38 mV / 70.8 deg | ss_hot / ss_cold |
| timing margins | decision 1.12, DOUT 0.44, non-overlap 0.74, bottom plate 0.45 ns | ff_cold |
| logic_bench, logic_reset, flow | 0, 0, 0 violations (setup 347.5 ns, hold 0.203 ns) | |

The model benches took 12.1 to 13.1 minutes wall each, 13.0 to 13.6 minutes
of CPU, their dc decks 443 to 498 s of it.

## 2026-12-21, CI run of commit 740e437

`.ci/run` in a clean clone of 740e437, which changed only documents,
generated files and the pending text after e35c33b: 58.2 minutes wall, exit
0. `signoff/oromixedloop.toml` ended SIGNOFF PASS (spec 46 of 46 in 2,890 s,
faults 3 of 3 in 524 s); `signoff/core.toml` ended SIGNOFF OPEN on its four
held rows (spec 6 of 10 in 1,308 s). The 33 post-script logs that had
finished 46 minutes in were byte for byte those of the run of e35c33b. The
run was 2.9 minutes longer than that of e35c33b on the same decks; beside it
ran a 12 us dc run of another copy, two unit-test runs and the datasheet
generator, so part of the spread may be theirs.

Waveforms read from the run of e35c33b for its new figures: in the core
configuration's extracted dc run at tt the decisions nearest the threshold
agree with one threshold within 0.06 mV (the largest contradiction, -0.02 mV
decided 1 against +0.04 mV decided 0, is inside the 1 mV margin); y1 stays
within -0.35 to +0.45 V differential from the supply ramp on and reaches its
steady range (-0.41 to +0.40 V) by 12 us, y2 within -0.13 to +0.16 V, with no
start-up excursion. The DAC's filtered bias lines, now behind regular-VT
pseudo-resistors, moved 0.09 to 3.4 mV over the counted clocks of the four
dc corners, against 0.3 to 4.9 mV with the lvt ones in the run of ac2c729.

## 2026-12-22, CI run of commit 53794cf, stopped

`.ci/run` in a clean clone of 53794cf, the first with five corners, was stopped after about 72
minutes. The four dc runs with mismatch had each used 46 minutes of CPU and were still in their
supply ramp, where the nominal dc run at tt had ended in 22 minutes of wall time. The core
configuration had ended SIGNOFF OPEN on its held rows: ota1_pm on extraction 56.97 deg at ff_hot
(Rz was 1.5 kOhm then), noise 6.75 uV at ss_hot with the lines' 4kTG share, and in the extracted
dc run at tt a1_dac 0.23841 and ones density 0.6211. The mismatch samples' slowness came from the
first integrator's input switches, which hang the virtual grounds on junctions while the supply
ramps; 1 MOhm bleeds across them brought a sample back to the nominal run's time points
(`runs/ci_time.md`, attempt 2, commit c8e34d1).

## 2026-12-22, CI of commit 7aac598, past its limit

The project's CI of 7aac598 did not finish within its 7,200 s. It was still in
`signoff run signoff/oromixedloop.toml` when it was stopped, so no verdict or figure came from it.
The self-test deck, with fourteen runs in CI, was running at the simulator's trtol of 7 under
its co-simulation bridges, and the loop decks without device bypass; `runs/ci_time.md`, attempt
3, has the cuts that were measured after it.

## 2026-12-22, CI run of commit 106c949

`.ci/run` in a clean clone of 106c949 on the 8-core machine: exit 2 after about 110 minutes (07:22 to 09:12).
`signoff/oromixedloop.toml` ended SIGNOFF FAIL: spec 72 of 74 items in 5,694 s, with every
transistor row met at the five corners, and the model bench gave no value at any corner, so sndr
and model_agreement had none and the adder fault could catch nothing (faults 2 of 3 in 797 s). The
model's noise terms called the noise figure without the filtered lines' conductances, which the
noise bench has needed since the lines' 4kTG share was added. Commit after 106c949 passes them, and
the fixed reader gives 5.77 uV on that run's tt noise tables; the whole model bench was not rerun.
`signoff/core.toml` ended SIGNOFF OPEN on its held rows. The noise stretch row read 6.75 uV at
ss_hot. The loop runs took 750 to 1,400 s of CPU each.

## 2026-12-22, project CI of commit eb39632

The project's CI of eb39632 ended with exit code 2 after 6,834 s. `signoff/oromixedloop.toml`
ended SIGNOFF FAIL on one row: model_agreement 0.0117 at ss_cold (limit 0.01; the other four corners within it),
with spec 73 of 74 items in 6,065 s. A run of the model bench at ss_cold on
d2c5329 reproduced it: 156 ones on transistors against 159 in the model from the same start. The
cause was the loop benches' reset, released before the reference had finished starting at ss_cold
(design notes, "Lines captured while the reference was still starting"); commit 633ec82 releases
it 10 us after the supply ramp.

## 2026-12-22, CI run of commit 5a41914

`.ci/run` in a clean clone of 5a41914 on the 8-core machine, with nothing else running: exit 0
after 2,504 s (41.7 minutes, 16:50 to 17:31). `signoff/oromixedloop.toml` ended SIGNOFF PASS:
spec 83 of 83 items in 2,100 s, faults 3 of 3 in 344 s. `signoff/core.toml`, run beside it, ended
SIGNOFF OPEN on the five rows that signoff holds open while their benches hold undrawn blocks
(spec 7 of 12 in 904 s; DRC, LVS and extraction of integrator1 and dac_rtz passed). The ngspice
processes, sampled every 10 s, used about 275 CPU-minutes (README, simulation cost).

| Row | Worst | Where |
|---|---|---|
| sndr | 85.89 dB | ss_hot (86.05 at ss_cold) |
| model_agreement | 0 | every corner |
| ones_density, mismatch, input common mode | 0.6211 | every run |
| selftest_count, mismatch, common mode, 50 Ohm, undriven | 159 to 161 | 159 at tt sample 4 |
| swing_low / swing_high | 34.4 / 68.8 % | ff_hot |
| analog_power | 1.765 mW | tt |
| tone | -3.29 dBFS | tt |
| noise (schematic / extracted) | 6.748 / 6.75 uV | ss_hot |
| ota1_pm (schematic / extracted) | 71.7 / 58.1 deg | ff_hot |
| timing_dout | 0.446 ns | ff_cold |
| vcm_load | 3.41 mV | ss_hot |
| lines_release | 9.52 us (limit 13) | ss_hot |
| offset of the lines from their diodes | -0.034, 0.156 and 0.52 mV (vbp, vbn, vbnc) | every loop run |
| a1 extracted against schematic, dc run | 0.23743 against 0.23799 | tt |

## 2026-12-22, CI run of commit 9d7940c

`.ci/run` in a clean clone of 9d7940c on the 8-core machine, with nothing else running: exit 0
after 2,471 s (41.2 minutes, 18:02 to 18:44). `signoff/oromixedloop.toml` ended SIGNOFF PASS:
spec 83 of 83 items in 2,075 s, faults 3 of 3 in 334 s (the adder fault read 62.43 and 62.27 dB
at the slow corners). `signoff/core.toml` ended SIGNOFF OPEN on its five held rows, as in the run
of 5a41914. The ngspice processes, sampled every 10 s, used about 271 CPU-minutes. The model now
runs eight noise seeds at each slow corner and the SNDR rows take the least: 86.04 dB at ss_cold
(mean 86.16, least at seed 4) and 85.89 dB at ss_hot (mean 86.13, least at seed 1), so
sndr_stretch reads missed at ss_hot as before. The other figures of the run of 5a41914 held.

## 2026-12-22, CI run of commit 3344966

`.ci/run` in a fresh clone of 3344966 at /tmp/ci-check, with the shared folder beside it: exit 0
after 2,518 s (42.0 minutes). `signoff/oromixedloop.toml` SIGNOFF PASS (spec 83 of 83 in
2,140 s, faults 3 of 3 in 320 s); `signoff/core.toml` SIGNOFF OPEN on its five held rows. About
278 CPU-minutes of ngspice, sampled every 10 s. The commits since 9d7940c changed comments,
records and the design notes only.
