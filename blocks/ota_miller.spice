* Two-stage Miller OTA of the first integrator
.subckt ota_miller inp inn outp outn vcmref ibias vdda vss

* bias diode for ibias (31.25 uA), lvt so that ibias stays above 0.7 V at 1.7 V
XMB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* first-stage tail, twice the diode (62.5 uA)
XMT tail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* input pair at 0.6 V
* W=240 L=2 in weak inversion: gm and flicker area, the pair's share of the noise is 1.3 uV a side
* Wells on vdda: the body effect lifts the tail by about 0.1 V, which the pair needs across it
* at fast, hot and 1.7 V.
XM1 d1n inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XM2 d1p inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* first-stage loads
* L=20: NMOS flicker referred to the input falls with 1/L^2; at L=2 the loads alone gave 13 uV
* W=150 for a low Vgs, so that d1n and d1p sit near 0.7 V and leave the pair its Vsd
XM3 d1n cm1 vss vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32
XM4 d1p cm1 vss vss sky130_fd_pr__nfet_01v8 w=150 l=20 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32
* The load gates sit on the midpoint of 1 MOhm from each drain, so the loads are diodes
* for the common mode only. The capacitors carry the fast part of that common mode.
XRL1 d1n cm1 vss sky130_fd_pr__res_high_po_0p35 l=1004
XRL2 d1p cm1 vss sky130_fd_pr__res_high_po_0p35 l=1004
XCL1 d1n cm1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCL2 d1p cm1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* second stage, class A
* The NMOS pair shares one tail (312 uA), so the slow common mode of d1n and d1p does not
* reach the outputs. Each side can still swing from 0 to 312 uA, which covers Idac plus
* the input current (about 95 uA peak) around its 156 uA. L=2 for 70 dB at ss_hot.
XM5 outp d1n t2 vss sky130_fd_pr__nfet_01v8_lvt w=240 l=2 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XM6 outn d1p t2 vss sky130_fd_pr__nfet_01v8_lvt w=240 l=2 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XM16 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=640 l=1 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1
* top sources: two thirds fixed from ibias (104 uA), one third from the common-mode loop (52 uA)
* so that the common-mode loop gain stays low enough for its phase margin
XM7 outp ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=133.3 l=2 nf=12 ad=19.33 as=22.55 pd=136.8 ps=159.6
XM8 outn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=133.3 l=2 nf=12 ad=19.33 as=22.55 pd=136.8 ps=159.6
XM7C outp cmfb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=53.3 l=1 nf=6 ad=7.729 as=10.305 pd=55.04 ps=73.39
XM8C outn cmfb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=53.3 l=1 nf=6 ad=7.729 as=10.305 pd=55.04 ps=73.39

* Miller compensation, Cc 2.6 pF and Rz 2 kOhm
* Cc is two 25.41 um units, because the kit's MIM generator draws 30 um at most.
XRZ1 outp zp vss sky130_fd_pr__res_high_po_1p41 l=7.07
XRZ2 outn zn vss sky130_fd_pr__res_high_po_1p41 l=7.07
XCC1 zp d1n sky130_fd_pr__cap_mim_m3_1 w=25.41 l=25.41 m=2
XCC2 zn d1p sky130_fd_pr__cap_mim_m3_1 w=25.41 l=25.41 m=2

* common-mode sense, 600 kOhm and 0.4 pF from each output
XRCM1 outp cms vss sky130_fd_pr__res_high_po_0p35 l=602.1
XRCM2 outn cms vss sky130_fd_pr__res_high_po_0p35 l=602.1
XCCM1 outp cms sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCCM2 outn cms sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* common-mode amplifier, lvt pair at vdd/2, 15.6 uA a side
XM9 cmfb vcmref ctail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM10 cmx cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* diode loads, XM11 mirrored 1:3.3 into XM7C and XM8C
XM11 cmfb cmfb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM12 cmx cmx vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM13 ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* NMOS bias, a quarter of ibias, into a wide short diode
* XM15, XM16 and XM13 are at W/L four times their first size, so that XM16 stays saturated
* with t2 at about 0.15 V once the wider loads have lowered d1.
XM14 vbn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM15 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends ota_miller

* Design notes
* - The output common mode swung between the rails in a transient while the small-signal loop
*   looked stable. The 1 MOhm first-stage sense into the 10 pF gates of the long loads is a
*   pole near 30 kHz, and the first-stage common mode reached the outputs through separate
*   second-stage sources. One shared tail for the second stage removed that path.
* - The common-mode loop had 35 deg of margin with all of the top current under its control
*   and a pole from the 600 kOhm sense into the pair's gates. The fixed two thirds and the
*   sense capacitors give it more than 100 deg.
* - The second-stage tail kept 15 mV over its Vdsat at ss_cold with the NMOS bias diode at
*   W=4. A diode twice as wide halves the current density of every device it biases, and
*   the long loads at W=50 lift d1n and d1p to about 0.85 V, which leaves 0.13 V.
* - Cc of 36 um could not be drawn (30 um at most), so it is two units of 25.41 um with the
*   same 2.61 pF in the kit model. XMB, XMT, XM3, XM4, XM7C, XM8C and XM9 to XM12 took
*   other finger counts, W and L unchanged, so that each pair of devices fills one diffusion
*   row with two fingers to every shared drain.
* - At ff and fs, 85 C and 1.7 V the input pair left saturation. On commit fe2c843 the ota1
*   bench at ff_hot read Vsd 134 mV against a Vdsat of 150 mV and 48.5 dB of DC gain, and an
*   operating point at fs_hot_low gave 76 against 181 mV. The fast lvt PMOS sets the tail low
*   while the W=50 loads held d1 near 0.85 V. The pair's wells moved from the tail to vdda.
*   W=100 loads still left the gain at fs_hot_low 6.1 dB below tt (pair gds 8.3 uS against
*   3.6 uS), so the loads are W=150. The lower d1 then left the second-stage tail 40 mV over
*   its Vdsat, so its mirror went to four times the W/L. The ota1 bench prints each margin
*   (Vds - Vdsat of the devices) and sign-off rows hold them.
