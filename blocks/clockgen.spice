* Clock block: comparator clock, non-overlapping phases, retiming flop, DAC window
.subckt clockgen clk d dout dp dn dz clkc ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vddd vss

* comparator clock
XCK clk vss vss vddd vddd clkc sky130_fd_sc_hd__buf_1

* delay line from CLK
* clkdlybuf4s50_1 rather than dlygate4sd3_1: the latter's W=0.42 L=0.5 hvt PMOS has a near-zero threshold in the kit's ss model.
* Both phase families key on CLK and on tap 5, so the non-overlap gap is set by the line, with no feedback loop.
* The flop samples at tap 6, 3.3 ns after CLK at ss_cold and 1.8 ns at ff_cold, when a 2 mV
* decision has settled for 1.4 and 1.1 ns, and the window opens 2 cells later, 0.8 and 0.4 ns
* after DOUT (timing bench).
XD01 clk vss vss vddd vddd dl01 sky130_fd_sc_hd__clkdlybuf4s50_1
XD02 dl01 vss vss vddd vddd dl02 sky130_fd_sc_hd__clkdlybuf4s50_1
XD03 dl02 vss vss vddd vddd dl03 sky130_fd_sc_hd__clkdlybuf4s50_1
XD04 dl03 vss vss vddd vddd dl04 sky130_fd_sc_hd__clkdlybuf4s50_1
XD05 dl04 vss vss vddd vddd gaptap sky130_fd_sc_hd__clkdlybuf4s50_1
XD06 gaptap vss vss vddd vddd retime sky130_fd_sc_hd__clkdlybuf4s50_1
XD07 retime vss vss vddd vddd dl07 sky130_fd_sc_hd__clkdlybuf4s50_1
XD08 dl07 vss vss vddd vddd window sky130_fd_sc_hd__clkdlybuf4s50_1

* phase 1, high while CLK and tap 5 are low
* Each late phase follows its early one through a delay cell and two inverters, so that the
* bottom-plate switches are off before the top-plate ones start to open.
XN1 clk gaptap vss vss vddd vddd ph1e sky130_fd_sc_hd__nor2_1
XI1A ph1e vss vss vddd vddd ph1eb sky130_fd_sc_hd__inv_2
XL1 ph1eb vss vss vddd vddd ph1d sky130_fd_sc_hd__clkdlybuf4s50_1
XI1B ph1d vss vss vddd vddd ph1 sky130_fd_sc_hd__inv_2
XI1C ph1 vss vss vddd vddd ph1b sky130_fd_sc_hd__inv_2

* phase 2, high while CLK and tap 5 are high
XN2 clk gaptap vss vss vddd vddd ph2eb sky130_fd_sc_hd__nand2_1
XI2A ph2eb vss vss vddd vddd ph2e sky130_fd_sc_hd__inv_2
XL2 ph2e vss vss vddd vddd ph2d sky130_fd_sc_hd__clkdlybuf4s50_1
XI2B ph2d vss vss vddd vddd ph2b sky130_fd_sc_hd__inv_2
XI2C ph2b vss vss vddd vddd ph2 sky130_fd_sc_hd__inv_2

* retiming flop
XFF retime d vss vss vddd vddd dout sky130_fd_sc_hd__dfxtp_1
XQB dout vss vss vddd vddd doutb sky130_fd_sc_hd__inv_1

* DAC gating, both pulses through matching NOR gates
XWB window vss vss vddd vddd dz sky130_fd_sc_hd__inv_1
XDP doutb dz vss vss vddd vddd dp sky130_fd_sc_hd__nor2_1
XDN dout dz vss vss vddd vddd dn sky130_fd_sc_hd__nor2_1

.ends clockgen

* Design notes
* dlygate4sd3_1 chain ran faster at ss than at tt and drew 11 uA at ss_hot. Its W=0.42 L=0.5
* pfet_01v8_hvt has a threshold near 0 V in the ss model. Fixed by using clkdlybuf4s50_1 (W=0.82).
* Phases from a cross-coupled NOR pair with their own gap delays left the complements overlapping
* at ss_cold, because each family spread over three inverters. Fixed by keying both families on
* CLK and one tap of the shared delay line, with inv_2 to shorten the spread.
* With two inverters from each early phase to its late pair, ph1e fell only 0.16 ns (ff_cold)
* and 0.29 ns (ss_cold) before ph1 at 50%, and at ff_cold ph1e ended its edge 27 ps before ph1
* began its own. A delay cell in each chain gives 0.45 and 0.77 ns and leaves 0.74 and 1.46 ns
* of non-overlap (timing bench).
* The kit's cell netlists carry no junction areas. A timing run with W x 0.29 um of drain and
* source on every cell device made the cells about 10% slower and lengthened every margin above,
* so runs without them are the conservative ones.
