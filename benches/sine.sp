sine: whole modulator, -3 dBFS 3.35 kHz through 1 kOhm, 512 clocks
.include ../blocks/modulator.spice
.include loop.inc

* -3 dBFS differential sine on a 0.6 V common mode
* The 44 degree phase puts the positive peak at 38 us and the negative one at 187 us,
* both inside the counted clocks (25 to 200 us).
vsp sp 0 sin(0.6 0.353553 3.35k 0 0 44)
vsn sn 0 sin(0.6 -0.353553 3.35k 0 0 44)
vtest test_mode 0 0

* reltol 3e-4 resolves the comparator and the retiming tap in separate time steps; at 1e-3
* steps of 0.5 ns collapsed the delay line and the flop kept stale decisions
.option klu reltol=3e-4 bypass=1

.control
save v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn) v(vdda) i(vdda)
tran 0.5n 201u 0 20n
let panalog = -v(vdda)*i(vdda)
meas tran analog_power_w avg panalog from=25u to=199.9u
let analog_power_mw = analog_power_w*1000
print analog_power_mw
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn)
.endc
.end
