sine: whole modulator, -3 dBFS 3.35 kHz through 1 kOhm, 512 clocks
.include ../blocks/modulator.spice
.include loop.inc

* -3 dBFS differential sine on a 0.6 V common mode
* The 44 degree phase puts the positive peak at 38 us and the negative one at 187 us,
* both inside the counted clocks (25 to 200 us).
vsp sp 0 sin(0.6 0.353553 3.35k 0 0 44)
vsn sn 0 sin(0.6 -0.353553 3.35k 0 0 44)
vtest test_mode 0 0

* reltol 3e-4 with trtol 23: the Newton iterations resolve node voltages to 3e-4 (0.3 mV at the
* comparator's 0.9 V inputs), where reltol 1e-3 let a decision go against 1.2 mV, while the
* truncation-error test stays as loose as reltol 1e-3's. The clock source's breakpoints cap the
* steps through the comparator's edge, and the 5 ns ceiling keeps the step into each clock edge
* short, because after a 17 ns step the retiming flop's output flipped in the first step of the
* edge (runs/decisions.md)
.option klu reltol=3e-4 trtol=23 bypass=1

.control
save v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn) v(vdda) i(vdda) v(xdut.xdac.vbp_filtered) v(xdut.xdac.vbn_filtered) v(xdut.xdac.vbnc_filtered)
tran 0.5n 201u 0 5n
* drift of the DAC's filtered bias lines over the counted clocks, 5 us averages at both ends
meas tran vbp_start avg v(xdut.xdac.vbp_filtered) from=26u to=31u
meas tran vbp_end avg v(xdut.xdac.vbp_filtered) from=196u to=201u
let vbp_drift_mv = 1000*(vbp_end - vbp_start)
meas tran vbn_start avg v(xdut.xdac.vbn_filtered) from=26u to=31u
meas tran vbn_end avg v(xdut.xdac.vbn_filtered) from=196u to=201u
let vbn_drift_mv = 1000*(vbn_end - vbn_start)
meas tran vbnc_start avg v(xdut.xdac.vbnc_filtered) from=26u to=31u
meas tran vbnc_end avg v(xdut.xdac.vbnc_filtered) from=196u to=201u
let vbnc_drift_mv = 1000*(vbnc_end - vbnc_start)
print vbp_drift_mv vbn_drift_mv vbnc_drift_mv
let panalog = -v(vdda)*i(vdda)
meas tran analog_power_w avg panalog from=25u to=199.9u
let analog_power_mw = analog_power_w*1000
print analog_power_mw
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn)
.endc
.end
