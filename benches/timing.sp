timing: comparator decision, retiming, DAC window and phases from CLK over a few clocks

.param T=390.625n
.param start=9u

* supply ramp from zero, so no latch starts from a solved operating point
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd})

* chip reference, 0.5 V through 1 kOhm
vrefsrc vrefsrc 0 pwl(0 0 2u 0.5)
rrefsrc vrefsrc vref 1k

* bias: Rref units as placed in the first integrator, and a bias diode of the first OTA's size on ibota
xref vref rref_a rref_b vcm vcm vmid ibota ibota2 ibdac vdda 0 vref_vi
XRR1 rref_a rref_b 0 sky130_fd_pr__res_high_po_1p41 l=33.53
XRR2 rref_a rref_b 0 sky130_fd_pr__res_high_po_1p41 l=33.53
XLOTA ibota ibota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* 2.56 MHz clock with 1 ns edges through 50 Ohm into a clock buffer, from 9 us
vclk clksrc 0 pulse(0 {vdd} {start} 1n 1n {T/2-1n} {T})
rclk clksrc clkpad 50
xclkpad clkpad 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

xclk clk decision dout dp dn dz clkc ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vddd 0 clockgen

* integrator outputs at vdd/2 through 300 Ohm, 2 mV apart and changing sign at every CLK fall
* The adder then gives the comparator 2 mV of alternating sign, positive at the odd clocks.
vy1p y1ps 0 pulse({vdd/2-1m} {vdd/2+1m} {start+T/2} 1n 1n {T-1n} {2*T})
vy1n y1ns 0 pulse({vdd/2+1m} {vdd/2-1m} {start+T/2} 1n 1n {T-1n} {2*T})
vy2p y2ps 0 pulse({vdd/2-1m} {vdd/2+1m} {start+T/2} 1n 1n {T-1n} {2*T})
vy2n y2ns 0 pulse({vdd/2+1m} {vdd/2-1m} {start+T/2} 1n 1n {T-1n} {2*T})
ry1p y1ps y1p 300
ry1n y1ns y1n 300
ry2p y2ps y2p 300
ry2n y2ns y2n 300
xadd y1p y1n y2p y2n qp qn 0 adder
xcmp qp qn clkc decision decisionb vdda 0 comparator

* the second integrator samples y1 on the phases, with its outputs on their wire load alone
xint2 y1p y1n int2p int2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcm vmid ibota2 vdda 0 integrator2

* DAC on the window into 0.6 V through 300 Ohm of poly
xdac vgp vgn dp dn dz test_mode rst_n ibdac vcm vdda 0 dac_rtz
vtest test_mode 0 0
XRLP vgp hold 0 sky130_fd_pr__res_high_po_5p73 l=4
XRLN vgn hold 0 sky130_fd_pr__res_high_po_5p73 l=4
vhold hold 0 pwl(0 0 2u 0.6)

* power-on reset at 8 us, before the clocks this bench reads (9 to 11.5 us). It sets only the
* DAC's bias-line bypasses, which no edge here depends on; the loop benches release it at 12 us,
* after the reference's longest start-up, because the bypasses capture the lines.
vrst rstsrc 0 pwl(0 0 8u 0 8.002u {vdd})
rrst rstsrc rstpad 100
xrstpad rstpad 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

* DOUT drives the self-test counter and an output buffer
xdoutload dout 0 0 vddd vddd doutb sky130_fd_sc_hd__buf_2

* estimated wire loads, as in the modulator
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f
cw_y2p y2p 0 30f
cw_y2n y2n 0 30f
cw_int2p int2p 0 30f
cw_int2n int2n 0 30f
cw_qp qp 0 15f
cw_qn qn 0 15f
cw_vcm vcm 0 60f
cw_vmid vmid 0 40f
cw_dp dp 0 10f
cw_dn dn 0 10f
cw_dz dz 0 10f
cw_clk clk 0 20f
cw_clkc clkc 0 20f
cw_decision decision 0 15f
cw_ph1 ph1 0 30f
cw_ph1b ph1b 0 30f
cw_ph2 ph2 0 30f
cw_ph2b ph2b 0 30f
cw_ph1e ph1e 0 20f
cw_ph2e ph2e 0 20f
cw_ph1eb ph1eb 0 5f
cw_ph2eb ph2eb 0 5f

* A 1 ns step ceiling with reltol 1e-4 put every edge within 10 ps of a 50 ps ceiling run.
.option klu reltol=1e-4

.control
save v(clk) v(clkc) v(qp) v(qn) v(decision) v(xclk.retime) v(dout) v(xclk.doutb) v(dz) v(dp) v(dn) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(vcm)
tran 10p 11.5390625u 0 1n
meas tran vcm_v find v(vcm) at=9u
print vcm_v
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(clk) v(clkc) v(qp) v(qn) v(decision) v(xclk.retime) v(dout) v(xclk.doutb) v(dz) v(dp) v(dn) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb)
.endc
.end
