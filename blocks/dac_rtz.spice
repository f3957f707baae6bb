* Return-to-zero current-steering DAC of the first integrator
.subckt dac_rtz vgp vgn dp dn dz test_mode rst_n ibdac vcm vdda vss

* PMOS bias diode, eight units in parallel for ibdac (62.5 uA)
* Wells on their sources: with the body effect ibdac fell to 0.52 V at ss_cold, now 0.64 V
XRPD vdda spd vss sky130_fd_pr__res_high_po_1p41 l=19.64
XMPD vbpcd ibdac spd spd sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 m=8
XMPDC ibdac vbpc vbpcd vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8

* unit gate filters
* The noise of the reference and of every bias diode reaches all units in the same sense, so
* each line reaches the units through a pseudo-resistor onto a MIM to its rail. The pseudo-
* resistors are regular-VT PMOS, about 150 GOhm at 85 C at ss and at ff, where the drain junction
* sets it; an lvt one measured 34 GOhm at ss_hot but 0.35 GOhm at ff, 1.7 V, 85 C. The MIM must
* outweigh the unit gates, whose capacitance goes to the units' own sources: a gate held only by
* them follows the sources and loses the degeneration.
* The PMOS devices sit in n-wells tied to the unfiltered node, and XMBP in an isolated p-well
* (deep n-well) tied to ibdac, so no junction on a filtered node carries a bias: leakage, and
* ngspice's gmin across each junction, have nothing to push against behind the pseudo-resistor.
* XMBP is NMOS because ibdac sits at 0.64 V at ss_cold, where a PMOS bypass barely conducts.
* Each bypass keeps its filtered-side junction small, because at 85 C that junction, noiseless in
* .noise, sets the line's impedance with the pseudo-resistor's own drain (45 to 98 GOhm at ss_hot).
XMFP vbp_filtered ibdac ibdac ibdac sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP vbp_filtered release_n ibdac ibdac sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCFP vbp_filtered vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
XMFN vbn_filtered vbn vbn vbn sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN vbn_filtered release_p vbn vbn sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XCFN vbn_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=24
XMFC vbnc_filtered vbnc vbnc vbnc sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBC vbnc_filtered release_p vbnc vbnc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCFC vbnc_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* reset bypass release
* While rst_n is low the bypasses short the pseudo-resistors. After rst_n rises, an RC of its
* own (0.95 MOhm and 3.6 pF, 3.4 us at tt) ramps each gate, whatever ibdac does, so the bypasses
* open slowly and inject little charge, and are off 6 to 9.5 us after rst_n (lines bench).
XMIP_rst rst_b rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_rst rst_b rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRRP rst_n release_p vss sky130_fd_pr__res_high_po_0p35 l=950
XCRP release_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
XRRN rst_b release_n vss sky130_fd_pr__res_high_po_0p35 l=950
XCRN release_n vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* source units of Idac/8 (7.8 uA), each its own instance for the common-centroid array
* 38.4 kOhm (0.3 V) under W=120 L=8: the resistor sets the unit's noise and holds its flicker down
XRPS1 vdda ps1 vss sky130_fd_pr__res_high_po_0p35 l=37.63
XMPS1 pc vbp_filtered ps1 ps1 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XRPS2 vdda ps2 vss sky130_fd_pr__res_high_po_0p35 l=37.63
XMPS2 pc vbp_filtered ps2 ps2 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XRPS3 vdda ps3 vss sky130_fd_pr__res_high_po_0p35 l=37.63
XMPS3 pc vbp_filtered ps3 ps3 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XRPS4 vdda ps4 vss sky130_fd_pr__res_high_po_0p35 l=37.63
XMPS4 pc vbp_filtered ps4 ps4 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XRPS5 vdda ps5 vss sky130_fd_pr__res_high_po_0p35 l=37.63
XMPS5 pc vbp_filtered ps5 ps5 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XRPS6 vdda ps6 vss sky130_fd_pr__res_high_po_0p35 l=37.63
XMPS6 pc vbp_filtered ps6 ps6 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XRPS7 vdda ps7 vss sky130_fd_pr__res_high_po_0p35 l=37.63
XMPS7 pc vbp_filtered ps7 ps7 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XRPS8 vdda ps8 vss sky130_fd_pr__res_high_po_0p35 l=37.63
XMPS8 pc vbp_filtered ps8 ps8 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6

* one cascode and one switch set for the eight units
* Sharing them changes no unit current and removes 45 switching devices from every loop run.
XMPC pd vbpc pc vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=11.6 as=13.92 pd=78.32 ps=93.98
XMSPP vgn gp pd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMSPN vgp gn pd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMSPZ vcm gz pd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* sink units of Idac/8
* 25.6 kOhm (0.2 V), as much as the 0.6 V virtual ground leaves; W=64 L=16 for flicker
XRNS1 ns1 vss vss sky130_fd_pr__res_high_po_0p35 l=24.76
XMNS1 nc vbn_filtered ns1 vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRNS2 ns2 vss vss sky130_fd_pr__res_high_po_0p35 l=24.76
XMNS2 nc vbn_filtered ns2 vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRNS3 ns3 vss vss sky130_fd_pr__res_high_po_0p35 l=24.76
XMNS3 nc vbn_filtered ns3 vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRNS4 ns4 vss vss sky130_fd_pr__res_high_po_0p35 l=24.76
XMNS4 nc vbn_filtered ns4 vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRNS5 ns5 vss vss sky130_fd_pr__res_high_po_0p35 l=24.76
XMNS5 nc vbn_filtered ns5 vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRNS6 ns6 vss vss sky130_fd_pr__res_high_po_0p35 l=24.76
XMNS6 nc vbn_filtered ns6 vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRNS7 ns7 vss vss sky130_fd_pr__res_high_po_0p35 l=24.76
XMNS7 nc vbn_filtered ns7 vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRNS8 ns8 vss vss sky130_fd_pr__res_high_po_0p35 l=24.76
XMNS8 nc vbn_filtered ns8 vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNC nd vbnc_filtered nc vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=8 ad=23.2 as=27.84 pd=138.32 ps=165.98
XMSNP nd gp vgp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMSNN nd gn vgn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMSNZ nd gz vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* test units, into vgp and out of vgn while test_mode is high, into vcm otherwise
XRPS9 vdda ps9 vss sky130_fd_pr__res_high_po_0p35 l=37.63
XMPS9 pc9 vbp_filtered ps9 ps9 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XMPC9 pd9 vbpc pc9 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSPT9 vgp gt pd9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPZ9 vcm gtz pd9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNS9 ns9 vss vss sky130_fd_pr__res_high_po_0p35 l=24.76
XMNS9 nc9 vbn_filtered ns9 vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNC9 nd9 vbnc_filtered nc9 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSNT9 nd9 gt vgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNZ9 nd9 gtz vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS bias, a full Idac copy of eight source units into a diode of eight sink units
* The filter keeps this branch's noise off the units; its full current lets vbn recover from
* the reference's start-up overshoot before reset ends. Neither side is cascoded, so the loop
* has no zero-current state and the diode can pull vbn down quickly.
XRPB vdda spb vss sky130_fd_pr__res_high_po_1p41 l=19.64
XMPB vbn ibdac spb spb sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 m=8
XRND snd vss vss sky130_fd_pr__res_high_po_1p41 l=12.69
XMND vbn vbn snd vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 m=8

* cascode gate bias
* vbnc takes 16 uA so that it settles, through its filter capacitor, before reset ends. It
* splits the sink's headroom between unit and cascode (34 and 121 mV at ss_hot), so that the
* cascode stays saturated through the dips of nd on the DAC edges, with 14 mV left at ff_hot.
* vbpc takes 2 uA. XRPWD sets it high enough for XMNW at ss_cold (15 mV of margin), which leaves
* the source units 45 mV at ff_hot.
XRPW vdda spw vss sky130_fd_pr__res_high_po_1p41 l=76.7
XMPW vbnc ibdac spw spw sky130_fd_pr__pfet_01v8_lvt w=240 l=8 nf=2 ad=34.8 as=69.6 pd=240.58 ps=481.16
XRNWD snwd vss vss sky130_fd_pr__res_high_po_1p41 l=52
XMNWD vbnc vbnc snwd vss sky130_fd_pr__nfet_01v8 w=13.44 l=8 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
XRNW snw vss vss sky130_fd_pr__res_high_po_0p35 l=99
XMNW vbpc vbn_filtered snw vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPWD vdda spwd vss sky130_fd_pr__res_high_po_0p35 l=300
XMPWD vbpc vbpc spwd spwd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch drivers
* The last stage turns a switch on fast and off slowly (strong pull-up, weak pull-down),
* so every unit always has a path and its cascode never collapses on an edge
XMI1P_gp dpb dp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N_gp dpb dp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P_gp gp dpb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N_gp gp dpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P_gn dnb dn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N_gn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P_gn gn dnb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N_gn gn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P_gz dzb dz vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N_gz dzb dz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P_gz gz dzb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N_gz gz dzb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P_gt tmb test_mode vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N_gt tmb test_mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P_gt gt tmb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N_gt gt tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P_gtz gtz gt vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N_gtz gtz gt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_rtz

* Design notes
* - The m factor of a res_high_po instance is ignored by the kit model in ngspice (a unit
*   with m=8 read 50.7 kOhm, not 6.3 kOhm), so the diode resistors are single wide units.
* - The first cascode bias took its NMOS diode current through a cascoded PMOS copy, whose
*   own gate came from that diode, so the bias had a zero-current state. The copy is now a
*   plain degenerated source.
* - At ss_hot the DAC's own noise was 8 uV input-referred, near the thermal floor of the
*   degeneration resistors (4kT/R in every unit, the PMOS diode's noise reaching source and
*   sink in the same sense). The 0.6 V virtual ground and the 0.7 V floor on ibdac leave no
*   room for more degeneration.
* - The NMOS bias took a full Idac copy (62.5 uA), and the block drew 200 uA at tt. With the
*   copy cut to 3.9 uA, the cascode biases to 0.5 uA each and the test units off outside test
*   mode, it draws 129.5 uA. The bias branch's resistors (4kT/R at 3.9 uA) then set the DAC's
*   share of the noise row, 14.0 uV at ss_hot against 7.0 uV with a full-current copy (181 uA).
*   The full-current copy is kept: the analog supply stays under 2 mW with it, and the noise
*   row is the tighter of the two. A separate bias output of the reference would also keep
*   its noise apart from the PMOS side's, but needs a new port.
* - The first cut of the half-unit copy was W=60 L=16, a quarter unit once the units went to
*   W=120 L=8, and the sinks ran 16% below the sources. The copy is now two W=120 L=8 devices.
* - Halving the cascode bias currents without rescaling the weak diodes moved vbpc to 0.61 V
*   and left the source units 0.15 V of Vds. Their cascode gate noise then reached the output
*   (7 uV). The diode resistors were lengthened to restore vbpc to 0.46 V at tt.
* - With the ibdac and vbn lines filtered and only the unit gates as capacitance, the noise
*   row read 22.5 uV at ss_hot (noise attempt 4). The gates followed the units' sources, and
*   the sink cascode's source coupled onto the line through the units' Cgd (0.6 pF each at
*   220 mV of Vds), carrying the flicker of the 0.5 uA vbnc diode. MIM capacitors to the rails
*   and a filtered vbnc line fixed both.
* - The test units, cut off outside test mode, sat in triode with 7 pF from gate to their
*   resistor nodes and put that resistor noise on the lines (2.0 and 1.4 uV). They now run all
*   the time and feed vcm outside test mode.
* - The first filters froze the lines at wrong values when rst_n rose in a loop run at ss_hot
*   (vbnc_filtered at 0.17 V, sinks off). The 0.5 uA cascode bias could not charge its filter
*   capacitor, and the PMOS bypasses hardly conducted at low line voltages through the
*   reference's start-up overshoot. vbnc now takes 16 uA and vbpc 2 uA, the P line has an NMOS
*   bypass, the N line a wider one, and the bypasses open slowly.
* - The NMOS diode's cascode pushed the diode into triode while vbn came down from the start-up
*   overshoot, so vbn settled after reset ended. It was removed; the sinks run 0.4% below the
*   sources.
* - A W=0.42 L=20 nfet fell in a bin whose Pclm is negative at ss_hot, and ngspice stopped.
*   The release ramps use series stacks of L=8 instead.
* - With lvt pseudo-resistors the noise row read 14.96 uV at ff, 1.7 V, 85 C with low
*   resistors and capacitors (a crossing corner): at zero gate drive they fell to 0.35 GOhm
*   there, the 29 pF filter's pole rose to about 15 Hz, and their own current noise reached the
*   unit gates. Regular-VT devices of the same size hold about 150 GOhm there, and the row
*   reads 6.03 uV at that crossing and 6.06 uV at ss_hot.
* - The release ramps first ran from ibdac through weak lvt copies. At ff_hot (ibdac 0.945 V)
*   release_p was still rising, at 1.13 V, 112 us after rst_n, and at tt it stalled at 0.977 V,
*   86 mV above vbn, where the lvt bypass of the N line still conducted. Each gate now ramps
*   through its own RC from rst_n or its complement.
* - XMBP was W=8 L=0.5. Its drain junction (8.9e-11 S at ss_hot) set the P line at 10.4 GOhm,
*   and .noise gives junctions no noise: with its 4kTG counted the row read 6.49 uV, not 6.06.
*   At W=0.42 L=0.5 the line held 63 GOhm, but it followed ibdac through about 20 kOhm into
*   100 pF with the unit gates, and the vref bench's start-up on the DAC current grew from 0.39
*   to 3.73 us at ff_hot. W=1 L=0.15 holds 45 GOhm and starts in 1.03 us there.
* - The sink cascode had 63 mV of margin at ff_hot, and the DAC edges take 80 to 100 mV of it.
*   XRNWD went from l=60 to 52, which moves 30 mV from the units to the cascode.
* - XMNW sat in triode at ss_cold (-45 mV). XRPWD went from l=353 to 300.
* - With less Vds on the units (these two changes), more of the cascodes' noise and of vbpc's
*   reaches the output: the DAC's share of the noise row rose from 4.66 to 5.34 uV at ss_hot.
