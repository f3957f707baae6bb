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

Figures from `.ci/run` in a clean clone of commit 5a41914 (recorded in
`runs/signoff.md`; its reports are `build/signoff/core/spec/table.md` and
`build/signoff/oromixedloop/spec/table.md`). The CI run of 9d7940c, which
added the model's eight noise seeds, passed with the same transistor figures,
and `doc/datasheet.rst` is made from its reports. `signoff/oromixedloop.toml` ended SIGNOFF PASS. `signoff/core.toml`
ended SIGNOFF OPEN, only because signoff holds five of its rows open (noise,
and the extracted dc run's density, decisions, glitches and DAC step) while
their benches also hold undrawn blocks. Rows marked extracted come from
`signoff/core.toml`, which simulates integrator1 and dac_rtz from their
extracted layouts (capacitance only); model rows come from the behavioural
model with block parameters simulated on the schematics at that corner; every
other figure comes from transistor-level schematics with estimated wire loads.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| SNDR, -3 dBFS, worse of 3.35 kHz and 1.0 kHz, least of eight noise seeds | 80 dB or more (86 stretch) | 85.89 dB | ss_hot (86.04 at ss_cold; CI run of 9d7940c) | model |
| Model against transistors, dc ones density | 0.01 or less | 0 | every corner | model and schematic |
| Input-referred noise, 20 Hz to 10 kHz | 8 uV or less (5 stretch) | 6.75 uV | ss_hot | integrator1 and dac_rtz extracted (6.748 uV on the schematic), with the filtered lines' 4kTG share; `.noise` estimate (open in signoff only because the bench holds undrawn blocks) |
| OTA1 phase margin in the integrator | 55 deg or more | 58.1 deg | ff_hot | extracted (71.7 deg on the schematic) |
| Second integrator settling to 0.1 % of 0.4 V | 150 ns or less | 50.6 ns | ss_hot | schematic |
| Ones density, +0.25 of full scale, 256 clocks | 0.595 to 0.655 | 0.6211 | every run | schematic, every corner, four mismatch samples and both input common modes; 0.6211 at tt extracted |
| Self-test count and pass bit | 152 to 168, 1 | 159 to 161, 1 | 159 at tt sample 4 | schematic, every corner, four mismatch samples, both input common modes, 50 Ohm a leg and undriven pins |
| Analog power | 2.0 mW or less | 1.765 mW | tt | schematic |
| Tone of a -3 dBFS 3.35 kHz input | -4.0 to -2.6 dBFS | -3.29 dBFS | tt | schematic |
| Lowest and highest integrator output, -3 dBFS sine | 20 % or more, 80 % or less | 34.4 % and 68.8 % | ff_hot | schematic, every corner |
| Decisions against the adder beyond the comparator's offset | 0 | 0 | every loop run | schematic; extracted at tt |
| DOUT changes away from the retiming edge | 0 | 0 | every loop run | schematic; extracted at tt |
| Self-test logic bench, reset test | 0 failures, 0 unknown outputs | 0, 0 | | Verilator, Icarus |
| Self-test logic through OpenROAD | 0 violations, no negative slack | 0, setup 347.5 ns, hold 0.203 ns | fast corner | sky130hd flow, 5 % derate |
| integrator1 and dac_rtz area | reported | 273,000 and 245,050 um2 | | drawn |

The reference, vcm buffer, OTA1 margin, DAC bias line, OTA2 and timing rows
are met too; the datasheet lists every row with its least, typical and
greatest figure. The items still open are on `signoff/pending`: the five rows
that signoff holds open, two DAC margins at crossing corners outside the five
sign-off corners (`runs/crossings.md`), the loop on the extracted cells beyond
one dc run at tt, the specification's 30-minute aim for CI, the model's
clock-by-clock fits, the datasheet's integration figures, and
the multibit DAC that the specification leaves for later.

## Getting started

```
make typ          # the whole modulator at typical: -3 dBFS 3.35 kHz sine, ones density, swings, tone, power
make layout pex   # draw integrator1 and dac_rtz in Magic, extract them against their schematics, OTA1 margin at tt
python -m oromixedloop.model --corner ss   # SNDR of the model at ss_cold and ss_hot, each figure labelled
make test         # unit tests, layouts, signoff run on signoff/core.toml and signoff/oromixedloop.toml, pending list
```

`make typ` takes about 11 minutes of one core (the sine run at tt took 644 s
of CPU with eight runs sharing the cores). The model command runs its block
decks on the schematics at each corner one after another (about 5.5 minutes
of one core a corner) beside the dc deck again on transistors (about 8
minutes), then the model, about 13 minutes in all on two cores;
`--skip-transistor-dc` leaves out the dc deck and with it the density
comparison, which the `model` bench always makes. `make test` takes the CI
time given under Verification.

The project needs these tools, as installed on the `chip` machine image:
ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Icarus Verilog, Yosys and
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, netgen and
KLayout, the SKY130 PDK in `$PDK_ROOT` (sky130A), Python 3 with NumPy, pytest
and Matplotlib, and `signoff`, the sign-off command. `signoff run` ends with
one verdict line, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on `signoff/pending`. `.ci/run` installs any missing
system packages, puts NumPy, pytest and Matplotlib in a virtual environment
under `build/`, then runs `make test`.

Other targets:

| Target | What it runs |
|---|---|
| `make dc`, `make selftest`, `make ota1`, `make settle`, `make noise`, `make vref`, `make timing` | one bench at tt (the dc and self-test benches also at both input common modes) |
| `make corners`, `make mc` | every bench at every corner; the seeded mismatch runs |
| `make logic`, `make flow` | the self-test logic's Verilator bench and Icarus reset test; its OpenROAD flow |
| `make overload` | the whole loop through a burst beyond full scale, outside CI (`runs/overload.md`) |
| `make crossings` | the block benches at seven crossing corners, outside CI (`runs/crossings.md`) |
| `make loop` | the coefficient choice of the ideal loop |
| `make cosim` | the self-test logic as a d_cosim library |

`doc/datasheet.rst` is generated by `python -m oromixedloop.datasheet
--run-name "CI run of COMMIT"` from a whole run's `build/signoff` folder,
with its fixed text in `doc/datasheet.rst.in`, and every figure in it names
that run.

## Design

| Block | File | Contents |
|---|---|---|
| `integrator1` | `blocks/integrator1.spice` | Rs (two 8 kOhm res_high_po units a leg), Rref units, Ci = 101.8 pF as 56 MIM units of 30 um, `ota_miller`, series switches at the virtual-ground end of each Rs that open in test mode, with the Rs ends and virtual grounds held at vcm; drawn (`layout/integrator1.tcl`) |
| `ota_miller` | `blocks/ota_miller.spice` | two-stage Miller OTA, lvt PMOS pair at 0.6 V with its wells on vdda, resistive CMFB |
| `dac_rtz` | `blocks/dac_rtz.spice` | 8 + 8 degenerated units of Idac/8 = 7.8 uA, one cascode and one switch set a side, test unit, regular-VT pseudo-resistor filters on the unit bias lines, bypassed while rst_n is low and released by an RC of their own; drawn (`layout/dac_rtz.tcl`) |
| `integrator2` | `blocks/integrator2.spice` | Cs = 0.4 pF, Ci2 = 4 Cs, bottom-plate sampling, SC CMFB, `ota_folded` |
| `ota_folded` | `blocks/ota_folded.spice` | folded-cascode OTA, lvt PMOS pair at 0.6 V |
| `adder` | `blocks/adder.spice` | R1 = 1 MOhm, R2 = 600 kOhm, res_high_po |
| `comparator` | `blocks/comparator.spice` | StrongARM, NMOS pair at vdd/2, NOR latch |
| `vref_vi` | `blocks/vref_vi.spice` | 0.5 V across Rref, regular-VT pass devices with Miller compensation, bias sinks, buffered vcm with its feedback pin vcmfb and a pull-up on its own diode, vmid divider, start-up |
| `clockgen` | `blocks/clockgen.spice` | sky130_fd_sc_hd cells: phases, comparator clock, retiming flop, DAC window |
| `modulator` | `blocks/modulator.spice` | the top level |
| `selftest` | `rtl/selftest.sv` | the self-test counter: TEST_EN synchroniser, 32 clocks skipped, 256 counted, window 152 to 168, count and pass shifted out on TEST_SDO |
| model | `oromixedloop/model.py`, `oromixedloop/decimator.py` | the discrete-time loop with the circuit terms of each corner, and the decimator |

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
commit e35c33b (`runs/signoff.md`). The layout pictures come from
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
alone), the noise bench and one dc run at tt on the extracted layouts of
integrator1 and dac_rtz. The other loop runs were not made on the extracted
cells, because an extracted loop run takes more than twice the time of a
schematic one and the whole set would take CI far past its time; `signoff/pending` says
so.
The benches feed the inputs through 500 Ohm a leg (the self-test bench also through 50 Ohm and 1 TOhm) and the clock through 50 Ohm
with 1 ns edges into a clock buffer on vddd. The loop benches start from a
supply ramp and release rst_n at 12 us through a buffer, 10 us after the
ramp, the longest start-up that the reference may take (vref_startup).

| Bench | Deck | Figures |
|---|---|---|
| sine | whole loop, -3 dBFS 3.35 kHz starting at 44 degrees so that both peaks are counted, 514 clocks, tone fitted over 448 | tone_dbfs, ones_density, swing_low_pct, swing_high_pct, analog_power_mw, wrong_decisions, dout_glitches, drift of the DAC's filtered bias lines |
| dc | whole loop, +0.25 of full scale, 64 clocks then 256 counted | ones_density, y1_mean_mv, a1_dac (the first integrator's DAC step fitted clock by clock) with its residual, wrong_decisions, dout_glitches, line drift |
| selftest | whole loop in test mode for 370 clocks with -0.25 of full scale on the pins, the logic in d_cosim from a seeded random state, TEST_EN after 50.37 clocks | count, pass (decoded from TEST_SDO and TEST_DONE), y1_mean_mv, the virtual grounds' common mode and the pins' currents, wrong_decisions, dout_glitches, line drift |
| ota1 | integrator1 with its DAC dumped, loaded by the adder and integrator2 held in phase 1, Tian probe at fbp/fbn, 10 mV step on vmid | pm_deg, cm_overshoot_pct, gbw_mhz, dc_gain_db, saturation margins of the input pair and both tails |
| settle | integrator2 with clockgen, adder and comparator, one 0.4 V output step | settle_ns, overshoot_pct, cm_error_mv |
| noise | integrator1 `.noise` with the DAC dumped and integrator2 as load, plus the DAC and reference current noise into nodes held at 0.6 V, integrated over exactly 20 Hz to 10 kHz | noise_uv and each source's share, with 4kTG of each filtered line's conductance (found by a current injected into the line) as its own share, the DAC's Vds and filter offsets |
| vref | vref_vi from a 10 us supply ramp on the real DAC, integrator1 and integrator2, 10 mV step on vref, 150 uA load steps on vcm, Tian probe on vcmfb | startup_us (on the DAC's current), idac_overshoot_pct, overshoot_pct, vcm_shift_mv, vcm_pm_deg, reference error, saturation margins of the reference pair, its tail and the buffer's pull-up |
| lines | vref_vi, dac_rtz switching on the clock block's windows into integrator1, each filtered bias line held at its diode's voltage and 2 mV either side over a few clocks, and a reset release | Idac shift where each line's conduction balances and where the release leaves it, release time, saturation margins of the DAC's units, cascodes (also on the virtual ground's dips at the DAC's edges) and bias devices |
| timing | clockgen, the comparator behind the adder, dac_rtz and integrator2 on their phases, 4 clocks | decision, DOUT, non-overlap and bottom-plate margins |
| model | command: the model's block decks (`benches/model/`, plus the noise, timing and settle decks), the dc deck again on transistors, then `oromixedloop.model` | sndr_db (worse of 3.35 kHz and 1.0034 kHz at -3 dBFS, 2^20 clocks), sndr_decimated_db, density_error, overload, swings, recovery, sndr_resonator_db |
| logic | command: `tests/logic/bench.cpp` in Verilator on bit streams of the ideal loop with counts 140 to 180, then `tests/logic/reset_tb.sv` in Icarus | failures, frames, checks, unknown_outputs |
| flow | command: `flow/run.sh`, the self-test logic through OpenROAD-flow-scripts on sky130hd, routed, then slack at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate | violations, setup_slack_ns, hold_slack_ns |

`wrong_decisions` counts decisions that go against an adder difference of
more than 1 mV at the comparator's clock edge, and `dout_glitches` counts
changes of DOUT outside 0.5 to 12 ns after a rising CLK, where the retiming
flop's state flipped inside one step. The loop decks run at reltol 3e-4 with
trtol 23 (Newton iterations to 0.3 mV at the comparator's inputs, steps as
at reltol 1e-3), without device bypass, and a 10 ns step ceiling, and their clock
source has a breakpoint every 0.25 ns for 3 ns from each rising edge and for
2 ns from each falling one, and two 1 and 0.5 ns before each rising edge, so
that no time step spans the comparator's regeneration or flips the flop
(`runs/decisions.md`, `runs/ci_time.md`). The self-test deck holds its analog
part at the same trtol under the co-simulation's bridges (`xtrtol`).

The noise figure is an estimate from `.noise`, because ngspice has no periodic
noise analysis. The binding figure counts the DAC and reference current noise
as additive at half duty, which errs high for the bias lines' noise that the
bit stream moves out of band. The kit's res_high_po model has no 1/f term, so
the excess noise of the biased resistors is not simulated.

### The model

`oromixedloop/model.py` runs the discrete-time loop of the architecture with
each circuit term where it acts: OTA1's gain and bandwidth, its DC transfer
and the DAC's current against its output voltage (both from block runs),
the second integrator's settling from the settle deck, the DAC window's
width and opening from the timing deck, the comparator's offset and
hysteresis from a ramp, 10 ps rms clock jitter on both window edges, kT/C of
Cs, and the input-referred `.noise` density of the noise deck as a seeded
sequence. Its noise is therefore an estimate from `.noise`. At each slow
corner the -3 dBFS tones run with eight noise sequences (seeds 1 to 8); the
SNDR rows take the least of the eight and the bench prints their mean. Both OTA outputs
are taken to clip 0.15 V inside the rails, which no block run measures yet;
that matters only above overload. With no mismatch sample the two DAC charges
come out equal, and the DAC's edge charge is not modelled. The decimator is a
third-order CIC by 32, a 21-tap compensation FIR and half-bands of 27 and 119 taps, flat
within 0.005 dB to 9 kHz, with 53.8 dB of alias rejection, which the CIC's
image around 80 kHz sets (both printed by the model bench in the CI run of
e35c33b). The model's resonator evaluation (5 MOhm from y2 to
the first virtual ground, not built) is printed beside the stretch row.

### Planted faults

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/miller_quarter.patch` | OTA1's Miller capacitors entered and drawn at a quarter of their area | `ota1_pm` (with the layout rebuilt) |
| `tests/faults/rs_legs_crossed.patch` | the second Rs units wired to the other leg's series switch in the layout | LVS in `signoff/core.toml` |
| `tests/faults/adder_r2_three_units.patch` | the adder's R2 built of three units a leg, not six | `sndr` in the model (62.69 dB at ss_cold, 62.33 dB at ss_hot, faults check of the CI run of 5a41914) |
| `tests/faults/pass_high_exclusive.patch` | the window's upper edge compared with `<` | `logic_bench` |
| `tests/faults/tie_enable_inverted.patch` | the input isolation's enable inverted, so the series switches close in test mode | `selftest_count`, release bar only (count 129 at tt, `runs/faults.md`) |

### Simulation cost

The CI run of commit 5a41914 took 41.7 minutes on the 8-core machine with
nothing else running (`runs/signoff.md`): the specification rows 2,100 s and
the faults check 344 s, with the core configuration beside them (904 s for its
rows). Its ngspice processes used about 275 CPU-minutes. The specification aims
CI at 30 minutes, so `ci_time` stays on `signoff/pending`. The same settings
took about 110 minutes in the CI run of 106c949 on the same machine eight hours
earlier, and 114 minutes in the project's CI of eb39632: each loop run then used
two to three times the CPU seconds, so the duration moves with the machine's
state far more than with any setting measured in `runs/ci_time.md`.
The CI run of 9d7940c, whose model runs eight noise seeds at each slow
corner, took 41.2 minutes and about 271 CPU-minutes of ngspice.

The loop decks hold 13,868 whole-loop clocks: sine 514 clocks at five corners,
dc 322 at five corners, four mismatch samples and two input common modes, the
self-test 370 at five corners, four samples, two common modes, two runs with
50 Ohm a leg and one with undriven pins, the model bench's own dc run at five
corners and twice more under the planted adder fault, and one extracted dc run
in the core configuration. CPU by bench in the run of 5a41914, read from
`/proc` every 10 s for every ngspice process (runs shorter than 10 s are not
seen, and each run loses up to 10 s at its end):

| Bench | Runs | CPU, minutes | Longest run, minutes |
|---|---|---|---|
| selftest | 14 | 89.3 | 7.0 |
| dc | 11 | 58.3 | 6.3 |
| sine | 5 | 42.1 | 8.8 |
| model, its transistor dc runs | 5 | 28.4 | 5.9 |
| model, block runs (settle, timing, comparator, integrator, noise, DAC) | 29 | 15.1 | 1.6 |
| faults: adder fault (two model runs) | 13 | 15.5 | 5.6 |
| faults: Miller fault (ota1 at five corners) | 5 | 2.1 | 1.4 |
| core: extracted dc run | 1 | 10.7 | 10.7 |
| core: noise | 1 | 0.4 | 0.4 |
| settle | 5 | 7.4 | 1.7 |
| ota1, lines, timing, vref, noise | 17 | 6.0 | 2.0 |
| all ngspice | | 275 | |

The whole-loop runs take about 87 % of the CPU. In one clock of the dc deck
at tt 164 of the 255 time points fall within 5 ns of the two clock edges, where
the delay line and the phase generators switch in a chain (CI run of e35c33b);
a clock block with fewer cells saved 3 % and was not taken, and neither were
a looser truncation test, longer step ceilings or gear integration
(`runs/ci_time.md`).
