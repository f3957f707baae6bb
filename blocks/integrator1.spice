* First integrator, continuous-time active-RC
.subckt integrator1 inp inn vgp vgn outp outn fbp fbn test_mode vcm vmid ibota rref_a rref_b vdda vss

* Rs, 16 kOhm a leg as two 8 kOhm units in series (interdigitated in layout)
XRS1 inp rsp vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRS2 rsp rsp_end vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRS3 inn rsn vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRS4 rsn rsn_end vss sky130_fd_pr__res_high_po_1p41 l=33.53

* input isolation
* In test mode the series switches open and the Rs ends go to vcm, so the integrator takes
* nothing from the pins, which see 16 kOhm to vcm whatever drives them. The switches sit at the
* virtual-ground end, where the voltage does not follow the signal, so their resistance is not
* modulated and adds no distortion.
* W=40: 18 to 64 Ohm, under 0.4% of Rs in a1, full scale and noise power
XMSP rsp_end test_mode_b vgp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=41.16 ps=49.4
XMSN rsn_end test_mode_b vgn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=41.16 ps=49.4
* Rs ends to vcm, 0.2 to 0.7 kOhm
XMTP rsp_end test_mode vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN rsn_end test_mode vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 MOhm bleeds across the series switches
* While the supply ramps the switches are still off, and with nothing but junctions on the
* virtual grounds a mismatch sample took steps of 0.2 ps for its first microseconds. In test mode
* the Rs ends sit within about 5 mV of vcm, so a bleed passes about 5 nA of the pins' current,
* under 0.1 % of the test unit's 7.8 uA.
XRBP rsp_end vgp vss sky130_fd_pr__res_high_po_0p35 l=1004
XRBN rsn_end vgn vss sky130_fd_pr__res_high_po_0p35 l=1004
* virtual-ground common mode in test mode, 14 to 40 kOhm to vcm
* Nothing else holds it while the series switches are open, and the DAC's source and sink
* differ by about 0.4%, which would move it by about 0.7 mV/us.
XMKP vgp test_mode vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN vgn test_mode vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series-switch gates from vdda
XMIP test_mode_b test_mode vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN test_mode_b test_mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Rref for the reference, two units of the same array in parallel (4 kOhm)
XRR1 rref_a rref_b vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRR2 rref_a rref_b vss sky130_fd_pr__res_high_po_1p41 l=33.53

* Ci = 101.7 pF from RsCi = 1/(a1 fclk) with a1 = 0.24, 56 units of 30 um (1.818 pF, 101.8 pF)
* The kit's MIM model ignores its own mult parameter, so the units are counted with m.
* Top plates on the virtual grounds, so that the bottom plate's parasitic loads the outputs.
XCI1 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
XCI2 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56

XOTA vgp vgn outp outn vmid ibota vdda vss ota_miller

.ends integrator1

* Design notes
* - Ci first came out at 2.26 pF: mult=36 on the MIM instance changes only the mismatch
*   term of the kit model. The loop gain then crossed 0 dB at a feedback factor of 0.2.
* - The 45 Ci units of 33.5 um could not be drawn, because the kit's MIM generator stops at
*   30 um. 56 units of 30 um give 101.8 pF in the kit model (1.818 pF a unit at tt).
* - On the extracted layout the bottom plates of Ci hang 0.8 pF on each output, and OTA1's
*   phase margin fell from 73.3 to 61.5 deg at ff_cold (core configuration, ota1 bench).
*   It still meets 55 deg. Magic also finds 4.5 pF between the two plates of each side
*   besides the model's area term, about 80 fF a unit, which would lower a1 by 4%.
* - The first self-test ties held inp and inn on vcm through 26 to 30 Ohm switches, so the
*   pins' driver still reached the integrator: with 50 Ohm a leg at 0.63 V the count read 152
*   at tt (design review of the second landing, finding 25), and a stiff driver 30 mV off vcm
*   would have pushed about 1 mA a leg into the vcm buffer. Series switches at the
*   virtual-ground end of Rs now isolate the integrator in test mode, and the pins see
*   16 kOhm to vcm.
* - With the series switches open nothing would hold the virtual grounds' common mode. The
*   DAC's source and sink differ by 0.27 uA at tt (noise bench operating point, commit
*   fe2c843), which would move it by about 0.7 mV/us over the test, towards the sink
*   cascode's triode edge or the input pair's. This was worked out, not simulated. The
*   keepers XMKP and XMKN hold it to vcm in test mode: over the counted clocks it sat 2.3 mV
*   above vcm at tt with 50 Ohm at 0.63 V and 1.2 mV below at ff_hot (selftest bench on
*   the circuit of commit 73afb0c).
* - The switch resistances (18 to 64 Ohm series, 0.2 to 0.7 kOhm to the Rs ends, 14 to
*   40 kOhm for the keepers, ff_cold to ss_hot) come from an operating point of each device
*   alone at 0.6 V at every corner, a scratch deck that is not kept. The model's integrator
*   deck agrees: the leg resistance it measures rose by 37.8 Ohm at tt and 63.7 Ohm at
*   ss_hot from commit fe2c843 to 73afb0c.
* - On the schematic the series switches took 0.6 deg of OTA1's phase margin at ff_cold
*   (72.8 to 72.2 deg, ota1 bench) and 0.4 deg at ff_hot, and at ss_hot the noise row went
*   from 6.06 to 6.07 uV with a switch share of 0.15 uV (noise bench), commits fe2c843 and
*   73afb0c. .noise runs at zero input, so a switch's flicker under signal current is not in
*   the figure.
