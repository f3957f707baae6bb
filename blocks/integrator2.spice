* Switched-capacitor second integrator

.subckt integrator2 inp inn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcm vmid ibias vdda vss

* Sampling capacitors, one 0.4 pF unit (14 x 14 um)
* Cs can be small because the first integrator's gain suppresses this stage's kT/C noise
XCSP leftp rightp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCSN leftn rightn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Integrating capacitors, four units for a2 = Cs/Ci2 = 0.25
XCIP1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIP2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIP3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIP4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN1 sump outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN2 sump outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN3 sump outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN4 sump outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Sampling of y1 in phase 1
* lvt transmission gates pass 0.05 to 1.65 V at 1.7 V
* PMOS at L=0.5, because at L=0.35 the off device leaks from a leg near vdda into vmid
XMS1PN inp ph1 leftp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMS1PP inp ph1b leftp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS1NN inn ph1 leftn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMS1NP inn ph1b leftn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Bottom plates to vcm, opened first by ph1e
* NMOS alone at 0.6 V, so ph1eb and ph2eb are not used
XMS3P rightp ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS3N rightn ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Transfer in phase 2
* The left plates return to vmid, the common mode of y1, so the summing nodes settle at vcm
XMS2PN leftp ph2 vmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS2PP leftp ph2b vmid vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS2NN leftn ph2 vmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS2NP leftn ph2b vmid vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS4P rightp ph2e sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS4N rightn ph2e sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* OTA
XOTA sump sumn outp outn cmfb ibias vdda vss ota_folded

* Switched-capacitor common-mode feedback
* Cr takes vmid and the bias diode voltage in phase 2 and joins Cc in phase 1. cmfb then rests at the
* ibias voltage, where the OTA's top sources match its bias diode, with the outputs at vmid.
* Cc, 0.2 pF
XCCP outp cmfb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCCN outn cmfb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Cr equal to Cc, so each clock halves the common-mode error left from power-up
XCRP crefp cfbp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRN crefn cfbn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XMS5PN crefp ph2 vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS5PP crefp ph2b vmid vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS5NN crefn ph2 vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS5NP crefn ph2b vmid vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS6PN cfbp ph2 ibias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS6PP cfbp ph2b ibias vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS6NN cfbn ph2 ibias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS6NP cfbn ph2b ibias vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS7PN crefp ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS7PP crefp ph1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS7NN crefn ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS7NP crefn ph1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS8PN cfbp ph1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS8PP cfbp ph1b cmfb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS8NN cfbn ph1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMS8NP cfbn ph1b cmfb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Estimated wire load
CWSP sump vss 20f
CWSN sumn vss 20f
CWOP outp vss 30f
CWON outn vss 30f

.ends integrator2

* Design notes
* - The settle bench read 29.9 mV of output common-mode error at fs_hot_low (fs, 1.7 V, 85 C,
*   passives low; limit 20 mV) on commit d50ad9c. The outputs held still and vmid rose 10 mV
*   within the step's phase 2. With y1p at 1.65 V the off lvt PMOS of XMS1PP (and of XMS2PP in
*   phase 1), W=4 L=0.35 with its gate at 1.7 V, leaked 455 nA into the left plate and so into
*   vmid, whose divider is 400 kOhm (operating point, 187 nA at ff_hot). At L=0.5 the leak is
*   50 nA, and with the retrimmed top sources of ota_folded the row reads 7.07 mV there
*   (make crossings, commit 5b52e32). The on-resistance at ss_cold rises from 4.2 to 7.0 kOhm
*   at its worst, 2.8 ns with Cs.
