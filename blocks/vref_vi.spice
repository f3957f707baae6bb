* V-to-I reference: 0.5 V across Rref, bias sinks referred to rref_a, buffered vcm, vmid
.subckt vref_vi vref rref_a rref_b vcm vcmfb vmid ibota ibota2 ibdac vdda vss

* Rref return, a metal-1 strap of 5 squares (0.6 Ohm)
Rtie rref_b vss sky130_fd_pr__res_generic_m1 w=4 l=20

* reference amplifier, lvt PMOS pair at 0.5 V
* W=400 L=4 in weak inversion: gm for thermal noise, area for flicker
XMA1 da1 rref_a atail vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=4 ad=116 as=116 pd=800.58 ps=800.58 nf=1
XMA2 pgate vref atail vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=4 ad=116 as=116 pd=800.58 ps=800.58 nf=1
* lvt loads over 10 kOhm (0.11 V) of degeneration, wide and long for their flicker
XMA3 da1 da1 sa3 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=16 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
XRA3 sa3 vss vss sky130_fd_pr__res_high_po_0p69 l=20
XMA4 pgate da1 sa4 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=16 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
XRA4 sa4 vss vss sky130_fd_pr__res_high_po_0p69 l=20
* tail 21 uA, 11 times the bias diode, undegenerated for headroom at ss_cold
XMT atail vbpb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=132 l=6 ad=38.28 as=38.28 pd=264.58 ps=264.58 nf=1
* Miller compensation across the pass devices, XRZ (4 kOhm) for a left-half-plane zero
XCC pgate zc sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRZ zc ngate vss sky130_fd_pr__res_high_po_0p35 l=4

* pass devices, two PMOS units of Iref/2 into the NMOS diode
* Regular-VT rather than lvt: the higher threshold places pgate in the amplifier's output range
* with no source resistor, and leaves the pass devices 0.4 V of saturation margin or more.
XMP0A ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=168 l=2 ad=48.72 as=48.72 pd=336.58 ps=336.58 nf=1
XMP0B ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=168 l=2 ad=48.72 as=48.72 pd=336.58 ps=336.58 nf=1

* NMOS diode in series with Rref, four units of Iref/4 with their sources on rref_a
* Iref flows through it, so the bias sinks need no copy branch of their own.
XMX1 ngate ngate rref_a vss sky130_fd_pr__nfet_01v8_lvt w=192 l=8 ad=55.68 as=55.68 pd=384.58 ps=384.58 nf=1
XMX2 ngate ngate rref_a vss sky130_fd_pr__nfet_01v8_lvt w=192 l=8 ad=55.68 as=55.68 pd=384.58 ps=384.58 nf=1
XMX3 ngate ngate rref_a vss sky130_fd_pr__nfet_01v8_lvt w=192 l=8 ad=55.68 as=55.68 pd=384.58 ps=384.58 nf=1
XMX4 ngate ngate rref_a vss sky130_fd_pr__nfet_01v8_lvt w=192 l=8 ad=55.68 as=55.68 pd=384.58 ps=384.58 nf=1

* bias sinks, units of Iref/4 over 16 kOhm (two units of the Rref resistor)
* A unit matches an XMX unit in size and current, so its source sits at 0.5 V and it carries
* 0.5 V/16 kOhm. The Rref noise then reaches the sinks only through 1/gm of XMX, and the
* 0.5 V of degeneration holds down the flicker of the W=192 L=8 units.
XMND1 ibdac ngate snd1 vss sky130_fd_pr__nfet_01v8_lvt w=192 l=8 ad=55.68 as=55.68 pd=384.58 ps=384.58 nf=1
XRND1A snd1 rnd1 vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRND1B rnd1 vss vss sky130_fd_pr__res_high_po_1p41 l=33.53
XMND2 ibdac ngate snd2 vss sky130_fd_pr__nfet_01v8_lvt w=192 l=8 ad=55.68 as=55.68 pd=384.58 ps=384.58 nf=1
XRND2A snd2 rnd2 vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRND2B rnd2 vss vss sky130_fd_pr__res_high_po_1p41 l=33.53
XMNA ibota ngate sna vss sky130_fd_pr__nfet_01v8_lvt w=192 l=8 ad=55.68 as=55.68 pd=384.58 ps=384.58 nf=1
XRNAA sna rna vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRNAB rna vss vss sky130_fd_pr__res_high_po_1p41 l=33.53
XMNB ibota2 ngate snb vss sky130_fd_pr__nfet_01v8_lvt w=192 l=8 ad=55.68 as=55.68 pd=384.58 ps=384.58 nf=1
XRNBA snb rnb vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRNBB rnb vss vss sky130_fd_pr__res_high_po_1p41 l=33.53

* start-up
* The inverter senses ngate. While it is low, XMS1 pulls the pass gates down.
XMSP su ngate vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMSN su ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS1 pgate su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* bias diode for the amplifier and buffer tails, Iref/64 from a sixteenth of a sink unit
* XRBS is of the Rref width so that the vcm leg below tracks Rref.
XMBS vbpb ngate sbs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XRBS sbs vss vss sky130_fd_pr__res_high_po_1p41 l=1073
XMBD vbpb vbpb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
* undegenerated NMOS diode for the lower stack, which has too little headroom for 0.3 V at ss_cold
XMBM vbnb vbpb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMBN vbnb vbnb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* vcm reference, Iref/64 through 6/5 of XRBS (307 kOhm), 0.6 V
XMPV vcmr vbpb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XRV vcmr vss vss sky130_fd_pr__res_high_po_1p41 l=1287
XCV vcmr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vcm buffer, class AB output
* The error amplifier senses vcmfb, which the modulator ties to vcm, so that a bench can break
* the loop there with a probe.
* error amplifier, 1 uA a side
* XMB4 is twice XMB3 because it also sinks the floating pair's current. Its lvt load keeps db1 near gn, which cancels the mirror's systematic offset.
* XMB3 at W=4.55 trims the remaining offset to 3 mV or less at every corner.
XMB1 db1 vcmfb btail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XMB2 gn vcmr btail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XMB3 db1 db1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.55 l=4 ad=1.32 as=1.32 pd=9.68 ps=9.68 nf=1
XMB4 gn db1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMBT btail vbpb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
* floating class AB control and its current
* The pull-up has its own diode at W/L = 8 (Vdsat near 0.1 V), because gp sits only 0.2 V
* below vdda at fast, hot and 1.7 V. XMNU is a copy of XMBN; XMBU is trimmed so that XMBP
* carries the current the old vbpb mirror gave (1.0 uA at tt), which XMB3 is trimmed for.
XMBP gp vbpu vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
XMBU vbpu vbpu vdda vdda sky130_fd_pr__pfet_01v8_lvt w=134 l=8 ad=38.86 as=38.86 pd=268.58 ps=268.58 nf=1
XMNU vbpu vbnb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMFN gp vbn gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMFP gn vbp gp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
* translinear stacks setting the output quiescent current
XMVN vbn vbpb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMD1 vbn vbn dn1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMD2 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMD3 dp1 dp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
XMD4 vbp vbp dp1 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMVP vbp vbnb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* output pair, 2.5 times the stack devices
* L=1 rather than 0.5 for threshold: the short lvt PMOS left gp 0.13 V below vdda at fs, hot
XMPO vcm gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1
XMNO vcm gn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
* Miller compensation and output decoupling
XCCN vcm gn sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCCP vcm gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCL vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vmid divider, 800 kOhm
XRM1 vdda rm1 vss sky130_fd_pr__res_high_po_0p35 l=199.2
XRM2 rm1 vmid vss sky130_fd_pr__res_high_po_0p35 l=199.2
XRM3 vmid rm3 vss sky130_fd_pr__res_high_po_0p35 l=199.2
XRM4 rm3 vss vss sky130_fd_pr__res_high_po_0p35 l=199.2
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends vref_vi

* Design notes
* - The first amplifier tail was a degenerated PMOS copy on pgate. At ss_cold it had 0.1 V across
*   it and fell into triode. It is now an undegenerated mirror of vbpb with 0.44 V across it
*   (Vdsat 0.12 V) at ss_cold.
* - The class AB stack's sink was a degenerated NMOS copy, in triode at ss_cold (vbp near 0.3 V),
*   and narrow lvt PMOS (W=4) had a 0.77 V threshold there. Fixed with the undegenerated diode
*   XMBN and W=12 stack devices.
* - The buffer's top current source was degenerated and had 35 mV across it. All buffer sources
*   are now undegenerated mirrors of vbpb.
* - Flicker of the amplifier's L=4 NMOS loads was two thirds of the ibdac noise at 100 Hz. L=8,
*   12 kOhm of degeneration and a W=200 pair cut the in-band ibdac noise from 1.6 nA to 0.6 nA rms.
* - With the larger pair and loads the loop overshot 21 to 26% on the vref step; XCC (10 pF) on
*   pgate brought it below 0.01%.
* - The Iref/2 copy into a separate NMOS diode cost 62 uA and, with the pass devices and the diode,
*   carried most of the flicker into ibdac. The NMOS diode now sits in series with Rref (XMX) and
*   the sinks are degenerated by 0.5 V. At ss_hot this cut the reference's share of the noise row
*   from 14.9 uV to about 6.3 uV and the supply current at tt from 253 uA to 168 uA.
* - With the XMX gates and 16 large sink gates on ngate the loop overshot 30 to 43% on the vref
*   step, because ngate sees Rref behind XMX. XCC of 20 pF with a 4 kOhm zero resistor brings the
*   overshoot to 7% or less at all corners.
* - The tail current's flicker reached the output as 3.3 uV at ss_hot from the W=4 L=2 bias
*   diode, which the tail mirrored 16 times. The vbpb diode and its mirrors are now L=6 with 9
*   times the diode area.
* - Halving the vcm buffer's currents raised vcm_shift_mv to 5.4 at ss_cold and ss_hot. An
*   L=2 error-amplifier pair (XMB1, XMB2) restored the gain, and the shift is 3.2 mV or less.
* - With its source at 0.5 V the bias unit XMBS had its drain on a regular-VT PMOS diode at
*   0.47 V at ss_cold, so it sat in triode and starved the tail. The vbpb diode and its mirrors
*   are now lvt, which lifts vbpb to 0.89 V there.
* - The vcm leg copied pgate through a 0p35 resistor, and vcm spread from 0.587 to 0.609 V over
*   the corners. It now copies the bias diode, and both resistors are of the Rref width, so vcm
*   stays within 3 mV of 0.6 V.
* - The sinks' sources sit at 0.5 V, so an output needs its drain at 0.65 V or more. The DAC's
*   PMOS diode holds ibdac at 0.64 V at ss_cold, where the sink is just saturated.
* - Rref returned to vss through an ideal 0.1 Ohm resistor. It is now the kit's metal-1
*   resistor, about 0.6 Ohm, which moves Iref by 0.02%.
* - The 150 uA load steps on vcm looked like ringing on the first vref bench. With a probe on
*   vcmfb the buffer's loop has 70 degrees of phase margin or more at every corner, idle and at
*   150 uA either way. The 0.2 V excursion is the output capacitance alone during the first
*   20 ns, before the class AB stage turns on, and vcm then settles without a second swing.
* - At ff_hot vcm moved 7.57 mV for 150 uA (vref bench, commit fe2c843), because the pull-up
*   XMBP (W=6 L=6 on vbpb, Vdsat 0.24 V) sat in triode with gp 0.18 V below vdda and its current
*   changed with the load. Doubling the error amplifier's current gave 5.71 mV with an untrimmed
*   offset of -8 mV (ff, 1.7 V, 85 C, passives low, commit 3af9507). XMBP is now W=64 L=8 on a diode of its own (XMBU, fed by XMNU), and XMPO and
*   XMD3 are L=1, which lifts gp 60 mV further from vdda at fs_hot_low.
* - At fs_hot_low (fs, 1.7 V, 85 C, passives low) the pair XMA1 had 62 mV across it against
*   115 mV of Vdsat, and rref_a sat 20.7 mV low (an operating point outside the benches, commit
*   96cdafd). The fast lvt pair placed atail at 0.93 V while the loads held da1 at 0.87 V and the
*   lvt pass devices held pgate at 0.83 V. The loads are now W=80 L=16 over 10 kOhm rather than
*   W=40 over 19 kOhm, which lowers da1 by 0.18 V there, and the pair keeps 132 mV of margin (vref
*   bench, fs_hot_low, commit 90469ff).
* - With lvt pass devices the level shift of their source resistors came out of their own Vsd, so
*   pgate could not move lower without putting them in triode. Once the pair was saturated at
*   fs_hot_low, rref_a rose to 0.5 V and left them -23 mV of margin there, and XMA2 had 30 mV.
*   Regular-VT pass devices without resistors leave XMA2 180 mV there and keep 0.4 V of margin
*   themselves at every corner.
* - Without the resistors the pass devices' gm rose about fourfold. With XCC to vdda the loop gain
*   above the XRZ zero then crossed 0 dB at 3 to 5 MHz with 43 to 52 degrees of phase margin, and
*   the vref step overshot 21 % at ss_cold and 29 % at ff_cold (vref bench, commit 90469ff with
*   XRZ returned to vdda). XCC and XRZ now compensate across the pass devices from pgate to ngate,
*   which sets the crossover by the pair's gm: 0.66 to 1.36 MHz with 88 degrees or more at the five
*   corners and the crossings, from a loop-gain probe on the pair's sense gate outside the benches
*   (commit 90469ff), and no overshoot on the vref bench.
