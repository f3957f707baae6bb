selftest: whole modulator in test mode with the self-test logic in co-simulation
.include ../blocks/modulator.spice
.include loop.inc

* -0.25 of full scale held on the pins through rsource a leg (500 Ohm in loop.inc; 1 TOhm
* leaves the pins undriven): a dead test mode counts about 96, a test mode that still takes
* the pins about 128 and a working one about 160
.param vicm=0.6
vsp sp 0 {vicm-0.125}
vsn sn 0 {vicm+0.125}

* TEST_EN from the tester at an arbitrary phase after 50 clocks; the logic shares the
* power-on reset of loop.inc
vtesten testensrc 0 pwl(0 0 19.676u 0 19.677u {vdd})
rtesten testensrc test_en 100

* self-test logic, Verilated, from a seeded random start
abridgein [clk rst_n test_en dout] [dclk drst den dbit] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [dclk drst den dbit] [dmode dsdo ddone] selftest_logic
.model selftest_logic d_cosim simulation="$ROOT/build/cosim/selftest_cosim.so"
abridgeout [dmode dsdo ddone] [moderaw sdoraw doneraw] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* the logic's output buffers give the real edges
xbufmode moderaw 0 0 vddd vddd test_mode sky130_fd_sc_hd__buf_2
xbufsdo sdoraw 0 0 vddd vddd test_sdo sky130_fd_sc_hd__buf_2
xbufdone doneraw 0 0 vddd vddd test_done sky130_fd_sc_hd__buf_2

* tester pins: pad and probe load on TEST_SDO and TEST_DONE
csdo test_sdo 0 5p
cdone test_done 0 5p

.control
save v(clk) v(test_sdo) v(test_done) v(test_mode) v(xdut.y1p) v(xdut.y1n) v(xdut.vgp) v(xdut.vgn) v(xdut.vcm) i(vsp) i(vsn) v(dout) v(xdut.clkc) v(xdut.qp) v(xdut.qn) v(xdut.xdac.vbp_filtered) v(xdut.xdac.vbn_filtered) v(xdut.xdac.vbnc_filtered) v(xdut.ibdac) v(xdut.xdac.vbn) v(xdut.xdac.vbnc)
* The bridges of the co-simulated logic would cut trtol to 1 for the whole circuit and
* take four times the time points; they carry only logic levels, so the analog circuit keeps
* the trtol of loop.inc. With the simulator's default of 7 and a 5 ns ceiling a cut of this
* deck took 56 % more Newton iterations (runs/ci_time.md, attempt 3).
set xtrtol=23
* the 10 ns step ceiling goes with the simulator settings of loop.inc
tran 0.5n 144.53u 0 10n
* drift of the DAC's filtered bias lines over the counted clocks, 5 us averages at both ends
meas tran vbp_start avg v(xdut.xdac.vbp_filtered) from=26u to=31u
meas tran vbp_end avg v(xdut.xdac.vbp_filtered) from=139.5u to=144.5u
let vbp_drift_mv = 1000*(vbp_end - vbp_start)
meas tran vbn_start avg v(xdut.xdac.vbn_filtered) from=26u to=31u
meas tran vbn_end avg v(xdut.xdac.vbn_filtered) from=139.5u to=144.5u
let vbn_drift_mv = 1000*(vbn_end - vbn_start)
meas tran vbnc_start avg v(xdut.xdac.vbnc_filtered) from=26u to=31u
meas tran vbnc_end avg v(xdut.xdac.vbnc_filtered) from=139.5u to=144.5u
let vbnc_drift_mv = 1000*(vbnc_end - vbnc_start)
print vbp_drift_mv vbn_drift_mv vbnc_drift_mv
* each filtered line against its diode at the end of the counted clocks: what the reset release
* captured plus what drifted since, the error that the units carry
meas tran vbp_diode_end avg v(xdut.ibdac) from=139.5u to=144.5u
meas tran vbn_diode_end avg v(xdut.xdac.vbn) from=139.5u to=144.5u
meas tran vbnc_diode_end avg v(xdut.xdac.vbnc) from=139.5u to=144.5u
let vbp_offset_mv = 1000*(vbp_end - vbp_diode_end)
let vbn_offset_mv = 1000*(vbn_end - vbn_diode_end)
let vbnc_offset_mv = 1000*(vbnc_end - vbnc_diode_end)
print vbp_offset_mv vbn_offset_mv vbnc_offset_mv
let y1 = v(xdut.y1p) - v(xdut.y1n)
meas tran y1_mean avg y1 from=40u to=130u
let y1_mean_mv = y1_mean*1000
print y1_mean_mv
* the virtual grounds' common mode against vcm and each pin's current, over the counted clocks
let vg_cm = (v(xdut.vgp) + v(xdut.vgn))/2 - v(xdut.vcm)
meas tran vg_cm_mean avg vg_cm from=40u to=130u
let vg_cm_mv = vg_cm_mean*1000
meas tran inp_mean avg i(vsp) from=40u to=130u
meas tran inn_mean avg i(vsn) from=40u to=130u
let pin_p_ua = -1e6*inp_mean
let pin_n_ua = -1e6*inn_mean
print vg_cm_mv pin_p_ua pin_n_ua
set wr_singlescale
set wr_vecnames
wrdata selftest.txt v(clk) v(test_sdo) v(test_done)
wrdata loop.txt v(clk) v(dout) v(xdut.clkc) v(xdut.qp) v(xdut.qn)
.endc
.end
