* Folded-cascode OTA for the second integrator

.subckt ota_folded inp inn outp outn cmfb ibias vdda vss

* Bias diode, the sink of ibias
* lvt so that ibias stays above 0.85 V at ss_cold and leaves the sink in saturation
* L=2 on every PMOS mirror: the top sources see 0.3 V where this diode sees 0.7 V
XMB0 ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1

* Tail, 2.5x ibias
XMT tail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 nf=1

* Input pair at 0.6 V
* W=60 L=0.5 sits in weak inversion for gm, because the adder load sets the DC gain
XM1 foldn inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1
XM2 foldp inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1

* Folding sinks, 3.5x XMB2
XM3 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 nf=1
XM4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 nf=1

* NMOS cascodes
XM5 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XM6 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* PMOS cascodes
XM7 outn vbpc topn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XM8 outp vbpc topp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* Top sources under common-mode control
* Their ibias/2 is the small difference between sink and half tail, so a few percent of mirror error
* moves it a lot. W is trimmed from 20 to 24.8, which centres the output common-mode error
* between ff_hot and ss_cold (outputs at vmid with cmfb at the ibias voltage took 25.5 at tt).
XM9 topn cmfb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24.8 l=2 ad=7.192 as=7.192 pd=50.18 ps=50.18 nf=1
XM10 topp cmfb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24.8 l=2 ad=7.192 as=7.192 pd=50.18 ps=50.18 nf=1

* Sink gate bias, ibias/2 into a cascoded diode
* XMB2C copies the cascode so that XMB2 sees the drain voltage of the sinks
XMB1 vbn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMB2C vbn vbnc vbnr vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMB2 vbnr vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

* NMOS cascode bias, ibias/8 into a narrow diode
* W/L puts the sink drains near 0.25 V
XMB3 vbnc ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XMB4 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* PMOS cascode bias, ibias/8 from a narrow diode
* W/L puts the top source drains near vdda - 0.3 V
XMB5 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMB6 vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 nf=1

.ends ota_folded

* Design notes
* - The output common-mode error read 19.6 mV at ff_hot in the settle bench (limit 20 mV) on
*   commit d50ad9c. It is not leakage on the switched-capacitor nodes: cmfb held within 0.2 mV
*   through each phase and the sensing capacitors' own error stayed within 2.2 mV. At ff_hot
*   the OTA needs cmfb 14 mV above the ibias voltage for its currents to balance, because
*   the L=2 PMOS mirrors run at other Vsd than XMB0 (tail 0.68 V, top sources 0.32 V, against
*   0.56 V), so the tail gives 1.2% more and the sinks 1.2% less than at tt. ss_cold needs
*   12 mV the other way. Moving XM9 and XM10 from W=25.5 to 24.8 gave 15.0 mV at ff_hot and
*   13.8 mV at ss_cold (settle bench, commit 1197352).
