settle: second integrator, 0.4 V output step, with the adder and comparator as load

.param T=390.625n
.param k=36

* supply ramp from zero
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd})

* bias from the reference, 0.5 V through 1 kOhm
vrefsrc vrefsrc 0 pwl(0 0 2u 0.5)
rrefsrc vrefsrc vref 1k
xref vref rref_a rref_b vcm vcm vmid ibota ibota2 ibdac vdda 0 vref_vi

* Rref, two 8 kOhm units in parallel as drawn in the first integrator
XRR1 rref_a rref_b 0 sky130_fd_pr__res_high_po_1p41 l=33.53
XRR2 rref_a rref_b 0 sky130_fd_pr__res_high_po_1p41 l=33.53

* receivers of the other bias sinks
XLOTA ibota ibota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XLDAC ibdac ibdac vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1

* 2.56 MHz clock with 1 ns edges through 50 Ohm, phases from the clock block
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 194.3125n {T})
rclk clksrc clk 50
xclk clk decision dout dp dn dz clkc ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vddd 0 clockgen

* y1 from the first integrator's output stage, 300 Ohm a leg
* The step is made by one sample: y1 is zero except for +1.6 V (+-0.8 V a leg around vdd/2) from 20 ns
* into the phase 1 of clock k to 20 ns into the next phase 1. Cs holds it at the end of that phase 1 and
* transfers it once, 0.4 V with a2 = 0.25, in the phase 2 of clock k+1, while y1 stays put.
vy1p y1ps 0 pwl(0 0 2u {vdd/2} {k*T+T/2+20n} {vdd/2} {k*T+T/2+21n} {vdd/2+0.8} {(k+1)*T+T/2+20n} {vdd/2+0.8} {(k+1)*T+T/2+21n} {vdd/2})
vy1n y1ns 0 pwl(0 0 2u {vdd/2} {k*T+T/2+20n} {vdd/2} {k*T+T/2+21n} {vdd/2-0.8} {(k+1)*T+T/2+20n} {vdd/2-0.8} {(k+1)*T+T/2+21n} {vdd/2})
ry1p y1ps y1p 300
ry1n y1ns y1n 300

* device under test and its loads
xint2 y1p y1n y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcm vmid ibota2 vdda 0 integrator2
xadd y1p y1n y2p y2n qp qn 0 adder
xcmp qp qn clkc decision decisionb vdda 0 comparator

* estimated wire loads, as in the modulator
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f
cw_y2p y2p 0 30f
cw_y2n y2n 0 30f
cw_qp qp 0 15f
cw_qn qn 0 15f

* DAC gating inputs
cw_dp dp 0 10f
cw_dn dn 0 10f
cw_dz dz 0 10f

* KLU: the clock block's cells make this run slow with the default solver
.option klu reltol=1e-4

.control
save v(y2p) v(y2n) v(vmid) v(ph2) v(ph2e)
tran 0.1n 14.84375u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(y2p) v(y2n) v(vmid) v(ph2) v(ph2e)
.endc
.end
