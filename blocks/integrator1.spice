* First integrator, continuous-time active-RC
.subckt integrator1 inp inn vgp vgn outp outn fbp fbn test_mode vcm vmid ibota rref_a rref_b vdda vss

* Rs, 16 kOhm a leg as two 8 kOhm units in series (interdigitated in layout)
XRS1 inp rsp vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRS2 rsp vgp vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRS3 inn rsn vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRS4 rsn vgn vss sky130_fd_pr__res_high_po_1p41 l=33.53

* Rref for the reference, two units of the same array in parallel (4 kOhm)
XRR1 rref_a rref_b vss sky130_fd_pr__res_high_po_1p41 l=33.53
XRR2 rref_a rref_b vss sky130_fd_pr__res_high_po_1p41 l=33.53

* Ci = 101.7 pF from RsCi = 1/(a1 fclk) with a1 = 0.24, 56 units of 30 um (1.818 pF, 101.8 pF)
* The kit's MIM model ignores its own mult parameter, so the units are counted with m.
* Top plates on the virtual grounds, so that the bottom plate's parasitic loads the outputs.
XCI1 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
XCI2 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56

XOTA vgp vgn outp outn vmid ibota vdda vss ota_miller

* input ties to vcm in test mode, 26 Ohm at ss_hot and 1.7 V
XMTP inp test_mode vcm vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMTN inn test_mode vcm vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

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
