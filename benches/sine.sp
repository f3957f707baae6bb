sine: whole modulator, -3 dBFS 3.35 kHz through 1 kOhm, 512 clocks
.include ../blocks/modulator.spice
.include loop.inc

* -3 dBFS differential sine on a 0.6 V common mode
* The 44 degree phase puts the positive peak at 38 us and the negative one at 187 us,
* both inside the counted clocks (25 to 200 us).
vsp sp 0 sin(0.6 0.353553 3.35k 0 0 44)
vsn sn 0 sin(0.6 -0.353553 3.35k 0 0 44)
vtest test_mode 0 0

.control
save v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn) v(vdda) i(vdda) v(xdut.xdac.vbp_filtered) v(xdut.xdac.vbn_filtered) v(xdut.xdac.vbnc_filtered) v(xdut.ibdac) v(xdut.xdac.vbn) v(xdut.xdac.vbnc)
* the 10 ns step ceiling goes with the simulator settings of loop.inc
tran 0.5n 201u 0 10n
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
* each filtered line against its diode at the end of the counted clocks: what the reset release
* captured plus what drifted since, the error that the units carry
meas tran vbp_diode_end avg v(xdut.ibdac) from=196u to=201u
meas tran vbn_diode_end avg v(xdut.xdac.vbn) from=196u to=201u
meas tran vbnc_diode_end avg v(xdut.xdac.vbnc) from=196u to=201u
let vbp_offset_mv = 1000*(vbp_end - vbp_diode_end)
let vbn_offset_mv = 1000*(vbn_end - vbn_diode_end)
let vbnc_offset_mv = 1000*(vbnc_end - vbnc_diode_end)
print vbp_offset_mv vbn_offset_mv vbnc_offset_mv
let panalog = -v(vdda)*i(vdda)
meas tran analog_power_w avg panalog from=25u to=199.9u
let analog_power_mw = analog_power_w*1000
print analog_power_mw
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn)
.endc
.end
