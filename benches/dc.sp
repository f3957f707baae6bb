dc: whole modulator, DC input at +0.25 of full scale through 1 kOhm
.include ../blocks/modulator.spice
.include loop.inc

* +0.25 V differential on the input common mode, 0.6 V within 30 mV
.param vicm=0.6
vsp sp 0 {vicm+0.125}
vsn sn 0 {vicm-0.125}
vtest test_mode 0 0

.control
save v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn) v(xdut.xdac.vbp_filtered) v(xdut.xdac.vbn_filtered) v(xdut.xdac.vbnc_filtered) v(xdut.ibdac) v(xdut.xdac.vbn) v(xdut.xdac.vbnc)
* the 10 ns step ceiling goes with the simulator settings of loop.inc
tran 0.5n 126u 0 10n
* drift of the DAC's filtered bias lines over the counted clocks, 5 us averages at both ends
meas tran vbp_start avg v(xdut.xdac.vbp_filtered) from=26u to=31u
meas tran vbp_end avg v(xdut.xdac.vbp_filtered) from=121u to=126u
let vbp_drift_mv = 1000*(vbp_end - vbp_start)
meas tran vbn_start avg v(xdut.xdac.vbn_filtered) from=26u to=31u
meas tran vbn_end avg v(xdut.xdac.vbn_filtered) from=121u to=126u
let vbn_drift_mv = 1000*(vbn_end - vbn_start)
meas tran vbnc_start avg v(xdut.xdac.vbnc_filtered) from=26u to=31u
meas tran vbnc_end avg v(xdut.xdac.vbnc_filtered) from=121u to=126u
let vbnc_drift_mv = 1000*(vbnc_end - vbnc_start)
print vbp_drift_mv vbn_drift_mv vbnc_drift_mv
* each filtered line against its diode at the end of the counted clocks: what the reset release
* captured plus what drifted since, the error that the units carry
meas tran vbp_diode_end avg v(xdut.ibdac) from=121u to=126u
meas tran vbn_diode_end avg v(xdut.xdac.vbn) from=121u to=126u
meas tran vbnc_diode_end avg v(xdut.xdac.vbnc) from=121u to=126u
let vbp_offset_mv = 1000*(vbp_end - vbp_diode_end)
let vbn_offset_mv = 1000*(vbn_end - vbn_diode_end)
let vbnc_offset_mv = 1000*(vbnc_end - vbnc_diode_end)
print vbp_offset_mv vbn_offset_mv vbnc_offset_mv
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn)
.endc
.end
