model comparator: offset and hysteresis of the comparator behind the adder
* y1 sits at vdd/2 and y2 ramps from -3 mV to +3 mV differential and back over 64 clocks each way,
* so the comparator's input moves by 0.059 mV a clock. The clock comes through a clock buffer.

.param T=390.625n
.param start=4u
.param ramp={64*T}

vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd})

vclk clksrc 0 pulse(0 {vdd} {start} 1n 1n {T/2-1n} {T})
rclk clksrc clkpad 50
xclkpad clkpad 0 0 vddd vddd clkc sky130_fd_sc_hd__clkbuf_4

vy1p y1ps 0 {vdd/2}
vy1n y1ns 0 {vdd/2}
vy2p y2ps 0 pwl(0 {vdd/2-1.5m} {start} {vdd/2-1.5m} {start+ramp} {vdd/2+1.5m} {start+2*ramp} {vdd/2-1.5m})
vy2n y2ns 0 pwl(0 {vdd/2+1.5m} {start} {vdd/2+1.5m} {start+ramp} {vdd/2-1.5m} {start+2*ramp} {vdd/2+1.5m})
ry1p y1ps y1p 300
ry1n y1ns y1n 300
ry2p y2ps y2p 300
ry2n y2ns y2n 300
xadd y1p y1n y2p y2n qp qn 0 adder
xcmp qp qn clkc decision decisionb vdda 0 comparator

* estimated wire loads, as in the modulator
cw_qp qp 0 15f
cw_qn qn 0 15f
cw_clkc clkc 0 20f
cw_decision decision 0 15f
cw_decisionb decisionb 0 15f

* gear, reltol 1e-4 and a 1 ns ceiling resolve the StrongARM's regeneration on this short run;
* the loop benches use trapezoidal integration at reltol 3e-4 with trtol 23, breakpoints at the
* clock edges and a 5 ns ceiling
.option method=gear reltol=1e-4

.control
save v(clkc) v(qp) v(qn) v(decision)
tran 0.1n 54.8u 0 1n
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(clkc) v(qp) v(qn) v(decision)
.endc
.end
