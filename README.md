# oromixedloop

oromixedloop is analog IP for SKY130: a second-order, single-bit, mixed
continuous-time/discrete-time sigma-delta modulator for the acoustic channel of
a wearable digital stethoscope, with a production self-test that a tester runs
through three pins. It converts 20 Hz to 10 kHz at a 2.56 MHz clock (OSR 128)
with a 1 V peak differential full scale, from 1.7 to 1.9 V and -20 to 85 C. The
first integrator is active-RC, so the input is never sampled; the second is
switched-capacitor; a resistive adder feeds a StrongARM comparator, and the
decision returns through a return-to-zero current DAC. The loop follows the
mixed structure of "A continuous-time/discrete-time mixed audio-band sigma
delta ADC" (Liu, Hua, Wang, Hou, Journal of Semiconductors, 2011), sections 2
and 3, cut down to second order and one bit.

```
 inp --Rs--+--[ OTA1, Ci ]-- y1 --+--[ Cs -> OTA2, Ci2 ]-- y2 --+
 inn --Rs--+ vgp/vgn              |   (switched-capacitor)      |
           |                      R1                            R2 = 0.6 R1
           |                      +------------ q --------------+
     RTZ current DAC                            |
     (+ test unit Idac/8)             StrongARM, SR latch -> retiming flop -> dout
           ^                                    |
           +------ DAC window gating <----------+
 vref 0.5 V -> V-to-I (Rref = Rs/4) -> Idac, OTA biases, buffered vcm 0.6 V, vmid
 clk -> non-overlapping phases, comparator clock, window (sky130_fd_sc_hd cells)
 dout -> self-test counter (SystemVerilog), TEST_EN / TEST_SDO / TEST_DONE
```

## Results

Figures from `.ci/run` in a clean clone of commit 85c7975 (recorded in
`runs/signoff.md`; its reports are `build/signoff/core/spec/table.md` and
`build/signoff/oromixedloop/spec/table.md`). Rows marked extracted come from
`signoff/core.toml`, which simulates integrator1 and dac_rtz from their
extracted layouts (capacitance only); every other figure comes from
transistor-level schematics with estimated wire loads in
`signoff/oromixedloop.toml`.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| OTA1 phase margin in the integrator | 55 deg or more | 61.5 deg | ff_cold | extracted, `signoff/core.toml` |
| Input-referred noise, 20 Hz to 10 kHz | 8 uV or less | 6.06 uV | ss_hot | integrator1 and dac_rtz extracted, `signoff/core.toml` (open there only because the bench also holds undrawn blocks) |
| Input-referred noise, stretch | 5 uV or less | 6.06 uV (missed) | ss_hot | as above |
| integrator1 area | reported | 215,162 um2 | | drawn |
| dac_rtz area | reported | 251,280 um2 | | drawn |
| Ones density, +0.25 of full scale, 256 clocks | 0.595 to 0.655 | 0.6211 to 0.6250 | tt, ff_cold | schematic, every corner |
| Ones density with mismatch (4 samples) | 0.595 to 0.655 | 0.6172 | tt sample 4 | schematic |
| Decisions against the adder beyond the comparator's offset | 0 | 1 (missed, pending) | ff_cold | schematic dc runs; 0 at the other corners and in the four samples |
| Lowest and highest integrator output, dc runs | | 35.3 % and 66.1 % | ff_cold | schematic |
| Tone of a -3 dBFS 3.35 kHz input | -4.0 to -2.6 dBFS | -3.27 dBFS | tt | schematic |
| Lowest and highest integrator output, -3 dBFS sine | 20 % or more, 80 % or less | 32.0 % and 69.3 % | ff_cold (tt 37.4 and 63.9 %) | schematic, every corner, both tone peaks counted |
| Analog power | 2.0 mW or less | 1.78 mW | tt | schematic |
| Self-test count and pass bit | 152 to 168, 1 | 158 to 160, 1 | ss_hot, ff_cold | schematic, every corner |
| Decisions of the self-test and sine runs | 0 | 1 each (missed, pending) | ff_cold | schematic; 0 at tt, ss_cold and ss_hot |
| Noise on the schematics | 8 uV or less | 6.07 uV | ss_hot | schematic |

The mismatch and common-mode runs of the self-test, and the settling,
reference and timing rows of the same run were still running when this table
was written; their figures are in that
run's report. The CI run of commit ff83967 met the sine, self-test, settling and
reference rows that it had on the schematics; the timing rows and the vcm
buffer's phase margin are new.

SNDR, the model's agreement with the transistors, the logic bench, the logic's
reset test and its OpenROAD flow are not built yet. Those rows are on
`signoff/pending`, so the run ends SIGNOFF OPEN, which is not a sign-off.

## Getting started

```
make typ          # the whole modulator at typical: -3 dBFS 3.35 kHz sine, ones density, swings, tone, power
make layout pex   # draw integrator1 and dac_rtz in Magic, extract them against their schematics, OTA1 margin at tt
make test         # unit tests, layouts, signoff run on signoff/core.toml and signoff/oromixedloop.toml, pending list
```

`make typ` takes about 25 minutes of one core; `make test` takes the CI time
given below.

The project needs these tools, as installed on the `chip` machine image:
ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Magic, netgen and KLayout,
the SKY130 PDK in `$PDK_ROOT` (sky130A), Python 3 with NumPy and pytest
(Matplotlib for the plots), and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on `signoff/pending`. `.ci/run` installs any missing system packages, puts
NumPy and pytest in a virtual environment under `build/`, then runs
`make test`.

Other targets: `make dc`, `make selftest`, `make ota1`, `make settle`,
`make noise`, `make vref`, `make timing`, `make corners` (every bench at every corner),
`make mc` (the seeded mismatch runs), `make loop` (the coefficient choice) and
`make cosim` (the self-test logic as a d_cosim library).

## Design

| Block | File | Contents |
|---|---|---|
| `integrator1` | `blocks/integrator1.spice` | Rs (two 8 kOhm res_high_po units a leg), Rref units, Ci = 101.8 pF as 56 MIM units of 30 um, `ota_miller`, 30 Ohm test ties to vcm; drawn (`layout/integrator1.tcl`) |
| `ota_miller` | `blocks/ota_miller.spice` | two-stage Miller OTA, lvt PMOS pair at 0.6 V, resistive CMFB |
| `dac_rtz` | `blocks/dac_rtz.spice` | 8 + 8 degenerated units of Idac/8 = 7.8 uA, one cascode and one switch set a side, test unit, pseudo-resistor filters on the unit bias lines bypassed while rst_n is low; drawn (`layout/dac_rtz.tcl`) |
| `integrator2` | `blocks/integrator2.spice` | Cs = 0.4 pF, Ci2 = 4 Cs, bottom-plate sampling, SC CMFB, `ota_folded` |
| `ota_folded` | `blocks/ota_folded.spice` | folded-cascode OTA, lvt PMOS pair at 0.6 V |
| `adder` | `blocks/adder.spice` | R1 = 1 MOhm, R2 = 600 kOhm, res_high_po |
| `comparator` | `blocks/comparator.spice` | StrongARM, NMOS pair at vdd/2, NOR latch |
| `vref_vi` | `blocks/vref_vi.spice` | 0.5 V across Rref, bias sinks, buffered vcm with its feedback pin vcmfb, vmid divider, start-up |
| `clockgen` | `blocks/clockgen.spice` | sky130_fd_sc_hd cells: phases, comparator clock, retiming flop, DAC window |
| `modulator` | `blocks/modulator.spice` | the top level |

At tt the ota1 bench read 651 uA from vdda for integrator1 with its DAC
dumped, and the vref bench 168 uA for vref_vi (`signoff sim` runs of commit
3834362's benches, `build/benches/ota1_tt` and `build/benches/vref_tt`). The
DAC's bias-line filters and stronger cascode biases add about 25 uA (213 uA
at tt against 188 uA before, `runs/noise.md`), which the sine run's
analog_power_mw holds under 2.0 mW.

Both cells are drawn by short Magic scripts from the kit's device generators
and checked in `signoff/core.toml` (DRC in KLayout and Magic, LVS in netgen,
the OTA1 phase margin on the extraction at every corner, and a planted layout
fault). The DAC's source and sink units each sit in a common-centroid row with
the test unit in the middle and a dummy at each end; the Rs and Rref units are
interdigitated in one array with dummies; the OTA1 input pair is ABBA with
dummies; the two sides' Ci units are interleaved, with the top plates on the
virtual grounds.

![integrator1 as drawn](doc/integrator1_layout.png)

![dac_rtz as drawn](doc/dac_rtz_layout.png)

![Ideal SQNR and lowest integrator output against input level](doc/loop_swings.png)

![Integrator outputs and the averaged bit stream of the sine run at tt](doc/sine_tt.png)

Both plots are made by `python -m oromixedloop.plots`: the first from the
ideal loop at the chosen coefficients (2^17 clocks a point, y1 with the
DAC-edge spike), the second from the 512-clock sine run at tt of the CI run of
commit 85c7975 (`runs/signoff.md`). The layout pictures come from
`layout/render.py`.

The coefficients come from `python -m oromixedloop.loop`, which simulates the
discrete-time loop at the largest a1 and both supply ends up to overload and
prints the component values. `doc/datasheet.rst` describes the pins, timing and
self-test; `doc/design_review.rst` holds the review of the plan and
`doc/design_notes.rst` the design failures met and their fixes.

## Verification

`signoff/oromixedloop.toml` runs every bench on the transistor-level
schematics, with the kit's devices, junction areas and estimated wire loads.
`signoff/core.toml` runs the OTA1 phase margin (its own bench of integrator1
alone) and the noise bench on the extracted layouts of integrator1 and
dac_rtz. The loop benches were not run on the extracted cells, because they
cost about 1.7 times the CPU there and the whole run would pass CI's time;
`signoff/pending` says so.
The benches feed the inputs through 500 Ohm a leg and the clock through 50 Ohm
with 1 ns edges into a clock buffer on vddd. The loop benches start from a
supply ramp and release rst_n at 8 us through a buffer.

| Bench | Deck | Figures |
|---|---|---|
| sine | whole loop, -3 dBFS 3.35 kHz starting at 44 degrees so that both peaks are counted, 514 clocks, tone fitted over 448 | tone_dbfs, ones_density, swing_low_pct, swing_high_pct, analog_power_mw, wrong_decisions, drift of the DAC's filtered bias lines |
| dc | whole loop, +0.25 of full scale, 64 clocks then 256 counted | ones_density, y1_mean_mv, wrong_decisions, line drift |
| selftest | whole loop in test mode for 370 clocks with -0.25 of full scale on the pins, the logic in d_cosim from a seeded random state, TEST_EN after 50.37 clocks | count, pass (decoded from TEST_SDO and TEST_DONE), y1_mean_mv, wrong_decisions, line drift |
| ota1 | integrator1 with its DAC dumped, loaded by the adder and integrator2 held in phase 1, Tian probe at fbp/fbn, 10 mV step on vmid | pm_deg, cm_overshoot_pct, gbw_mhz, dc_gain_db |
| settle | integrator2 with clockgen, adder and comparator, one 0.4 V output step | settle_ns, overshoot_pct, cm_error_mv |
| noise | integrator1 `.noise` with the DAC dumped and integrator2 as load, plus the DAC and reference current noise into nodes held at 0.6 V, integrated over exactly 20 Hz to 10 kHz | noise_uv and each source's share, the DAC's Vds and filter offsets |
| vref | vref_vi from a 10 us supply ramp on the real DAC, integrator1 and integrator2, 10 mV step on vref, 150 uA load steps on vcm, Tian probe on vcmfb | startup_us (on the DAC's current), idac_overshoot_pct, overshoot_pct, vcm_shift_mv, vcm_pm_deg |
| timing | clockgen, the comparator behind the adder, dac_rtz and integrator2 on their phases, 4 clocks | decision, DOUT, non-overlap and bottom-plate margins |

`wrong_decisions` counts decisions that go against an adder difference of
more than 1 mV at the comparator's clock edge. The loop decks run at reltol
3e-4 with `.option bypass=1` and a 20 ns step ceiling; at the older reltol of
1e-3 a single time step settled the whole delay line and the retiming flop
kept stale decisions (`runs/decisions.md`).

The noise figure is an estimate from `.noise`, because ngspice has no periodic
noise analysis. The binding figure counts the DAC and reference current noise
as additive at half duty, which errs high for the bias lines' noise that the
bit stream moves out of band. The kit's res_high_po model has no 1/f term, so
the excess noise of the biased resistors is not simulated.

Simulation cost: in the CI run of commit 85c7975 one dc run at tt (322
clocks) took 19.8 minutes with eight runs sharing the eight cores, about
3.7 s a clock, against 1.62 s a clock in the first landing's idle run at
reltol 1e-3. `runs/decisions.md` has the cost of each simulator setting that
was tried. The loop benches hold 8,976 clocks of a run (the sine bench 514 clocks at
four corners, dc 322 and selftest 370 at four corners, four mismatch samples
and two input common modes each). That run had not finished when this was
written; at the dc runs' rate the whole run takes about 90 minutes, over the
60 minutes that CI aims at and under its limit of 120 (`signoff/pending`,
clock_trim).

The model (`sndr`, `model_agreement`), the logic bench and reset test, and the
OpenROAD flow of the self-test logic are not built yet; their rows are on
`signoff/pending` with the other open parts.
