# Noise row: design attempts

The noise row is the input-referred noise of the first integrator with its DAC, 20 Hz to 10 kHz with flicker, from the noise testbench at ss_hot. The limit is 8 uV and the stretch goal 5 uV. The testbench refers the steered DAC's differential current noise to the input through half the measured input resistance at half duty, and adds it in power to the integrator's own input-referred noise. That conservative sum is the row's figure. Every figure here is an estimate from `.noise` with the DAC on its schematic, and the kit's `res_high_po` model has no 1/f term, so the excess noise of the biased resistors (Rs, the degeneration and bias resistors) is not simulated.

The noise of the reference and of the DAC's bias lines, thermal as well as flicker, is common to all units and band-limited by the lines' capacitance. It scales Idac, so it multiplies the bit stream, and the bit stream moves much of it out of band. As an estimate, noise band-limited to 10 kHz and multiplied by the ideal loop's bit stream (`simulate()` of the loop model at a1 = 0.24, 2^16 clocks) keeps 0.46 of its amplitude in band at -3 dBFS and almost none at idle, and noise reaching 320 kHz keeps 0.51 and 0.10. The half-duty method counts all of it, so the shares of the reference and the bias lines err high. The units' own thermal noise is wideband, and folding by the bit stream keeps its density in band.

Before these attempts the row read 17.39 uV at ss_hot: reference 14.89, DAC 8.04, OTA 2.92, Rs 2.72 and source 0.44 uV. vref_vi then drew 253 uA and dac_rtz 200 uA at tt.

## Attempts

| Attempt | Change | Run folder | noise_uv | ref | DAC | vref_vi at tt | dac_rtz at tt |
|---|---|---|---|---|---|---|---|
| 1 | Reference rework, DAC as before | build/signoff/noise_attempt1.sim.noise/spec/noise/ss_hot | 11.04 | 6.40 | 8.06 | 168 uA | 200 uA |
| 2 | DAC bias cut to meet its power budget, larger DAC devices | build/signoff/noise_attempt2.sim.noise/spec/noise/ss_hot | 15.86 | 6.40 | 13.95 | 168 uA | 129.5 uA |
| 3 | As 2, with the NMOS bias copy back at full Idac | build/signoff/noise_attempt3.sim.noise/spec/noise/ss_hot | 10.40 | 6.62 | 6.96 | 168 uA | 181 uA |

OTA1 (2.92 uV), Rs (2.72 uV) and the source (0.44 uV) are the same in every attempt. The run folders of attempts 1 to 3 lay under build/, which is never committed, so they are not in the repository. Those figures came from ngspice's own integral over `dec 10 20 10k`, which stops at 7,962 Hz and takes each interval at its upper end, with a 0.4 pF stand-in for the second integrator's load.

From attempt 4 on, the testbench writes every device's density and the script integrates them over exactly 20 Hz to 10 kHz, taking each interval of the grid as a power law. The second integrator loads the first as built, held in its phase-1 state. Measured this way, the design of attempt 3 reads 10.90 uV at ss_hot: reference 6.99, DAC 7.42, OTA 2.74, Rs 2.71 and source 0.44 uV. Each later attempt has its patch in `runs/noise/`, against the previous attempt (attempt 4 against the attempt-3 files), and was measured at ss_hot with the command below. The configurations of attempts 3 to 5 were scratch copies under build/dacnoise/attempts/ that point the library at that attempt's `dac_rtz`, and like every run folder here they are not committed.

| Attempt | Change | noise_uv | ref | DAC | dac_rtz at tt |
|---|---|---|---|---|---|
| 3 | design of attempt 3, current testbench | 10.90 | 6.99 | 7.42 | 188 uA |
| 4 | pseudo-resistor filters on the ibdac and vbn lines, unit gates as the capacitors | 22.50 | 0.02 | 22.16 | not run |
| 5 | MIM capacitors on the filtered lines, vbnc filtered, test units always on | 6.21 | 0.03 | 4.85 | not run |
| 6 | power-up settling: slow reset release, faster bias lines, sink headroom | 6.07 | 0.03 | 4.66 | 213 uA |
| 7 | smaller bypass junction, RC reset release, sink cascode and vbpc-sink margins, the lines' 4kTG counted (1.34 uV) | 6.74 | 0.03 | 5.34 | 213.5 uA |

| Attempt | Command |
|---|---|
| 3 | `signoff sim build/dacnoise/attempts/a3/attempt.toml noise --corner ss_hot --out build/dacnoise/attempts/a3/run -j 1` |
| 4 | `signoff sim build/dacnoise/attempts/a4/attempt.toml noise --corner ss_hot --out build/dacnoise/attempts/a4/run -j 1` |
| 5 | `signoff sim build/dacnoise/attempts/a5/attempt.toml noise --corner ss_hot --out build/dacnoise/attempts/a5/run -j 1` |
| 6 | `signoff sim signoff/oromixedloop.toml noise --corner ss_hot --out build/dacnoise/a6_ss_hot -j 1` |
| 7 | `signoff sim signoff/oromixedloop.toml noise --corner ss_hot --samples 0 --out build/noise_ss_hot -j 1` (commit 6fec7ba) |

The supply currents of dac_rtz come from an operating point at tt with the DAC steered into nodes held at 0.6 V (scratch runs build/dacnoise/supply/a3 and build/dacnoise/supply/a6, and for attempt 7 build/scratch/runs/sup_tt, against 213.2 uA for attempt 6 in the same deck).

### Attempt 1

The NMOS diode of the reference now sits in series with Rref, with its sources on rref_a, and each bias sink is a matched unit over 16 kOhm, so its source also sits at 0.5 V. This removes the Iref/2 copy branch and its NMOS diode (62 uA). The Rref noise reaches the sinks only through 1/gm of the diode, and the sinks have 0.5 V of degeneration. The amplifier pair went to W=400 L=4, the loads to lvt W=40 L=16 with 0.3 V of degeneration, and the tail's bias diode to nine times its area. The reference's share fell from 14.89 to 6.40 uV.

### Attempt 2

The DAC drew 200 uA at tt, against a budget of 130 uA. Its NMOS bias took a full Idac copy. It is now a half-unit copy (3.9 uA) into a half-unit NMOS diode, the cascode biases run at 0.5 uA each, and the test units are switched off outside test mode. The block draws 129.5 uA. The source units and the PMOS diode went to W=120 L=8 and the sink units to W=64 L=16 for flicker. The bias branch's resistors and devices now carry 4kT/R at 3.9 uA into all eight sink units, and that branch alone is 12.8 uV of the DAC's 13.95 uV.

### Attempt 3

Attempt 2 with the NMOS bias copy back at full Idac (eight unit copies into an eight-unit diode). The DAC's share falls to 6.96 uV and the row to 10.40 uV, but dac_rtz draws 181 uA at tt. It was first set aside for the DAC's power budget, then kept: the whole analog supply stays at 1.73 mW at tt with it (sine bench at tt in the whole signoff run of 2026-12-20), under the 2.0 mW row, and the noise row is the tighter of the two. Rebuilt in this form, the whole signoff run of 2026-12-20 gave 10.09 uV at ss_hot (reference 6.38, DAC 6.70, OTA 2.92, Rs 2.72, source 0.44 uV) and 8.67 uV at tt in a separate noise run.

Over the full band the shares of this design at ss_hot are the reference (6.99 uV), the PMOS diode and its resistor (4.49 uV), the NMOS bias branch (4.09 uV), the sink units (3.48 uV), OTA1 (2.73 uV), Rs (2.71 uV) and the source units (2.24 uV). The first three reach every unit through its gate line, which is where the next attempts act.

### Attempt 4

Both unit gate lines (ibdac and vbn) reach the units through a PMOS pseudo-resistor (W=0.42 L=8 lvt, gate and n-well on the diode node, 37 GOhm at ss_hot), with a PMOS bypass that rst_n closes while low. The unit gates themselves (30 to 60 pF) were meant to be the filter capacitors. The reference's share fell to 0.02 uV, but the row rose to 22.50 uV. A gate line held only by the unit gates follows the units' sources, because Cgs and Cgb go there. The units lose their degeneration, and everything coupled to the line moves all units together. The worst path was the sink cascode: its source (the units' drains) carries the vbnc line's noise, and the units' Cgd (0.6 pF each at 220 mV of Vds) put 21 uV of the 0.5 uA vbnc diode's flicker on the vbn line. The test units, cut off in triode, coupled their resistors' noise the same way (2.0 and 1.4 uV).

### Attempt 5

MIM capacitors to the rails now hold the filtered lines (29 pF on each), the vbnc line has its own filter (14.6 pF), the test units run all the time and feed vcm outside test mode, and the sink units went to W=128 L=16. The row read 6.21 uV at ss_hot. In a loop run, however, the lines froze at wrong values when rst_n rose at 8 us: at ss_hot vbnc_filtered stayed at 0.17 V, so the sinks carried nothing (scratch run build/dacnoise/loop/a4_sshot, a 20 us cut of the dc bench with the DAC's bias nodes saved). The 0.5 uA vbnc bias could not charge its capacitor, and the PMOS bypasses hardly conducted at the low line voltages of the reference's start-up overshoot, with ibdac dipping to 0.3 V.

### Attempt 6

This attempt keeps the filters and makes them settle before reset ends, at every corner. The changes are:

- The ibdac line's bypass is an NMOS in an isolated p-well tied to ibdac. ibdac sits at 0.64 V at ss_cold, where a PMOS bypass barely conducts.
- The vbn line's bypass is wider, vbnc takes 16 uA and vbpc 2 uA.
- The NMOS bias diode lost its cascode, which held it in triode while vbn came down from the start-up overshoot.
- The bypasses open over 5 to 8 us after rst_n rises, ramped by weak bias copies, so the lines still follow the reference's last settling at ss_cold.
- The sink units are back at W=64 L=16, and the MIMs are 29 pF on the ibdac line, 44 pF on vbn and 7.3 pF on vbnc.

The row reads 6.07 uV at ss_hot. In a start-up scratch bench (reference and DAC from the supply ramp, rst_n at 8 us, DAC switching), every filtered line ends within 0.15 mV of its diode node at tt, ss_cold, ss_hot and ff_cold (build/dacnoise/startup/a6-CORNER). The same design also fixes the sink cascode's headroom (below).

### Attempt 7

At 85 C a filtered line's impedance is set by drain junctions and by ngspice's gmin, which carry no noise in `.noise`. With the ibdac line's bypass XMBP at W = 8 its drain junction (8.9e-11 S at ss_hot) held that line at 10.4 GOhm, and the row of attempt 6 reads 6.49 uV at ss_hot once 4kTG of each line's conductance is counted (scratch run build/scratch/noise_old_ss_hot, the attempt-6 DAC in the current testbench). The testbench now injects a current into each filtered line of the steered DAC, reads its conductance at 0.01 Hz and its gain to the DAC's output over the band, and the script adds 4kTG as the share noise_lines_uv. It counts the whole conductance, although the channels of the pseudo-resistors and bypasses carry noise in `.noise` already; at ss_hot they are below a thousandth of it.

This attempt also makes the DAC's margins and reset release hold at every corner:

- XMBP is W = 1, L = 0.15, which holds the ibdac line at 45 GOhm at ss_hot. At W = 0.42, L = 0.5 (63 GOhm) the line followed the reference's start-up through about 20 kOhm into 100 pF, and the vref bench's start-up on the DAC current grew from 0.39 to 3.73 us at ff_hot.
- Each bypass gate ramps through an RC of its own from rst_n, so the release no longer depends on ibdac.
- XRNWD moves 30 mV of the sinks' headroom from the units to the cascode, which then stays saturated through the DAC edges at every corner.
- XRPWD raises vbpc, so that the vbpc sink XMNW is saturated at ss_cold.

The last two cost noise. With less Vds on the units, more of the sink cascode's own noise (1.30 to 2.20 uV) and of the vbpc branch (XMNW, its resistor, XRPWD and XMPWD together, 0.45 to 2.22 uV) reaches the output, and the DAC's share rose from 4.66 to 5.34 uV. The lines' share fell from 2.33 to 1.34 uV, and the row reads 6.74 uV at ss_hot.

## Where the row stands

The row is met with attempt 7: 6.74 uV at ss_hot against 8 uV on the schematic, and 6.74 uV with both drawn cells simulated from their extraction (`signoff sim signoff/core.toml noise --corner ss_hot --samples 0 --out build/core_noise_ss_hot -j 1`, after `signoff run signoff/core.toml --only drc,lvs,pex` passed), both on commit 6fec7ba. The stretch goal of 5 uV is missed at ss_hot. What remains is mostly the units' own noise, OTA1 and Rs, which only more degeneration voltage or current would lower. The shares at each corner come from `signoff sim signoff/oromixedloop.toml noise --corner CORNER --samples 0 --out build/noise_CORNER -j 1` on commit 6fec7ba, with every block on its schematic.

| Share (uV) | ss_hot | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| noise_uv | 6.74 | 5.79 | 5.54 | 5.22 | 7.03 |
| noise_dac_uv | 5.34 | 4.63 | 4.41 | 4.20 | 5.70 |
| noise_lines_uv | 1.34 | 0.49 | 0.44 | 0.50 | 1.62 |
| noise_ota_uv | 2.73 | 2.54 | 2.44 | 2.35 | 2.90 |
| noise_rs_uv | 2.71 | 2.30 | 2.22 | 1.94 | 2.37 |
| noise_source_uv | 0.44 | 0.41 | 0.37 | 0.37 | 0.44 |
| noise_ref_uv | 0.03 | 0.02 | 0.02 | 0.02 | 0.03 |

At tt and at the cold corners gmin alone (1 pS across each junction) sets the lines at about 500 GOhm, so noise_lines_uv counts there a conductance that silicon lacks, and errs high.

The lines testbench prints the DAC's saturation margins (Vds - Vdsat, mV) at its operating point, with the DAC dumped into vcm, from the devices' own parameters on the schematic, and the sink cascode's least margin over the DAC edges with the first integrator's virtual grounds (`signoff sim signoff/oromixedloop.toml lines --corner CORNER --samples 0 --out build/lines_CORNER -j 1`, commit 6fec7ba).

| Margin (mV) | ss_hot | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| source unit | 55.3 | 73.8 | 85.0 | 89.0 | 44.4 |
| source cascode | 401.9 | 499.7 | 451.8 | 589.1 | 341.2 |
| sink unit | 34.4 | 39.1 | 35.3 | 42.9 | 42.9 |
| sink cascode | 121.1 | 146.7 | 180.8 | 166.4 | 95.1 |
| sink cascode on the DAC edges | 23.0 | 52.1 | 26.1 | 64.7 | 14.2 |
| vbpc sink XMNW | 130.2 | 211.3 | 15.4 | 303.6 | 224.2 |

In attempt 6 the sink cascode had 63 mV of margin at ff_hot, less than the 80 to 100 mV that the DAC edges take from it, and XMNW sat in triode at ss_cold (-45 mV). The noise testbench prints the Vds of the same devices from their nets, because the extracted netlist renumbers its devices, and fails only on a Vds of zero or below.

The whole loop still converts with this DAC. The dc bench on commit c3b6d2f, which had XMBP at W = 0.42, L = 0.5, (`signoff sim signoff/oromixedloop.toml dc --corner CORNER --samples 0 --at vicm=0.6 --out build/dc_CORNER -j 1`) gives a ones density of 0.6211 at tt and 0.6250 at ff_hot, with no decision against the adder's sign and no DOUT glitch. Over the counted clocks vbp_filtered, vbn_filtered and vbnc_filtered drift by -0.0008, 0.020 and 0.152 mV at tt and by -0.0004, 0.006 and 0.061 mV at ff_hot.

## Leakage, gmin and the pseudo-resistors

ngspice's BSIM4 puts gmin (1 pS by default) across every drain and source junction, as a real current gmin times the junction voltage in DC and transient and as a noiseless conductance in `.noise`. Behind 37 GOhm a filtered node with one junction biased at 0.8 V would sit 30 mV off in the simulation, a shift that silicon would not show, and the modelled junction leakage of a minimum NMOS drain at 85 C (0.3 pA at 0.8 V in a scratch operating point) would shift it by 10 mV more. The design therefore puts every device on a filtered line in a well tied to that line's diode node, so that no junction there carries a bias, and the testbench prints each line's offset from its diode node. The script fails if one exceeds 300 uV. In attempt 6 the offsets are 2 uV or less at every corner, and in attempt 7 8 uV or less (vbnc_filtered at ff_hot).

The drain junctions and gmin, not the pseudo-resistors' channels, set each line's impedance. The figures above (37 GOhm at ss_hot, 214 TOhm at ss_cold) were the channels of the lvt pseudo-resistors of attempts 4 and 5. The regular-VT devices that replaced them have a channel of about 330 TOhm at ss_hot (gds 3e-15 S); their own drain junction (7.4 pS at 85 C) and the bypass's hold the lines at 45 to 98 GOhm at ss_hot in attempt 7, and at tt and the cold corners gmin alone leaves about 500 GOhm. An earlier version of this record said that the capped value only let more of the diode's noise through, so that the figures erred high. That was wrong. The junctions and gmin that set the impedance carry no noise in `.noise`, so their own 4kTG was missing and the figures erred low: attempt 6 reads 6.49 uV at ss_hot with it, not 6.06. The script adds it from attempt 7 on. The kit models no gate tunnelling, so leakage into the unit gates is not simulated. A line shifts by 0.3 mV for every 3 to 5 pA of leakage at ss_hot.

After reset the filtered lines follow slow changes of the bias, such as a temperature drift, with a time constant of R times C: at least 1.8 s on the ibdac line and 4.3 s on vbn at ss_hot (their MIM capacitors alone, the unit gates add more), and hours at ss_cold.
