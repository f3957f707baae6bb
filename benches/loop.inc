* Supplies, reference, clock, reset, source impedance and DOUT load of the whole-loop benches

* supply ramp from zero, so no latch or integrator starts from a solved operating point
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd})

* chip reference, 0.5 V through 1 kOhm
vrefsrc vrefsrc 0 pwl(0 0 2u 0.5)
rrefsrc vrefsrc vref 1k

* 2.56 MHz clock with 1 ns edges, through 50 Ohm into a clock buffer on vddd,
* so that its swing follows the digital supply as it ramps
* The points every 0.5 ns up to 3 ns after the rising edge are breakpoints, so no time step
* through the comparator's regeneration and the retiming flop's clock exceeds about 0.25 ns.
* Without them a 0.5 ns step at ff_cold spanned the comparator's edge and the flop kept
* the previous decision.
vclk clksrc 0 pwl(0 0 0.5n {vdd/2} 1n {vdd} 1.5n {vdd} 2n {vdd} 2.5n {vdd} 3n {vdd}
+ 195.3125n {vdd} 196.3125n 0 390.625n 0) r=0
rclk clksrc clkpad 50
xclkpad clkpad 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* power-on reset, released at 8 us once the reference has started
vrst rstsrc 0 pwl(0 0 8u 0 8.002u {vdd})
rrst rstsrc rstpad 100
xrstpad rstpad 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

* 500 Ohm in each input leg, 1 kOhm differential
rsp sp inp 500
rsn sn inn 500

xdut inp inn clk vref test_mode rst_n dout vdda vddd 0 modulator

* DOUT drives the self-test counter and an output buffer
xdoutload dout 0 0 vddd vddd doutb sky130_fd_sc_hd__buf_2
