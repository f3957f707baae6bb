* Supplies, reference, clock, reset, source impedance and DOUT load of the whole-loop benches

* supply ramp from zero, so no latch or integrator starts from a solved operating point
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd})

* chip reference, 0.5 V through 1 kOhm
vrefsrc vrefsrc 0 pwl(0 0 2u 0.5)
rrefsrc vrefsrc vref 1k

* 2.56 MHz clock with 1 ns edges, through 50 Ohm into a clock buffer on vddd,
* so that its swing follows the digital supply as it ramps
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 194.3125n 390.625n)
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
