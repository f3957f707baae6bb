dc: whole modulator, DC input at +0.25 of full scale through 1 kOhm
.include ../blocks/modulator.spice
.include loop.inc

* +0.25 V differential on the input common mode, 0.6 V within 30 mV
.param vicm=0.6
vsp sp 0 {vicm+0.125}
vsn sn 0 {vicm-0.125}
vtest test_mode 0 0

* reltol 3e-4 resolves the comparator and the retiming tap in separate time steps; at 1e-3
* steps of 0.5 ns collapsed the delay line and the flop kept stale decisions
.option klu reltol=3e-4 bypass=1

.control
save v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn)
tran 0.5n 126u 0 20n
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn)
.endc
.end
