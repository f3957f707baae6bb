* Supplies, reference, clock, reset, source impedance and DOUT load of the whole-loop benches,
* and their simulator settings

* reltol 3e-4 with trtol 23: the Newton iterations resolve node voltages to 3e-4 (0.3 mV at the
* comparator's 0.9 V inputs), where reltol 1e-3 let a decision go against 1.2 mV, while the
* truncation-error test stays as loose as reltol 1e-3's. The clock source's breakpoints below
* cap the steps through the comparator's edge and into each rising edge, and each deck's tran
* line caps every step at 10 ns. Without the breakpoints before the rising edge, a long step
* into the edge let the retiming flop's output flip (runs/decisions.md, and runs/ci_time.md,
* attempt 3, with a 10 ns ceiling). At trtol 60 the
* comparator's regeneration took 0.1 ns steps and decided against 1.4 mV in a self-test run
* (runs/ci_time.md, attempt 3).
* Device bypass stays off. It reuses a device's last charges while its voltages move less than
* the tolerance, and the DAC's filtered bias lines, which only junctions hold, integrated those
* errors into a drift of 3 to 6 mV over a dc run. A cut of the dc deck took no more CPU without it.
.option klu reltol=3e-4 trtol=23

* supply ramp from zero, so no latch or integrator starts from a solved operating point
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd})

* chip reference, 0.5 V through 1 kOhm
vrefsrc vrefsrc 0 pwl(0 0 2u 0.5)
rrefsrc vrefsrc vref 1k

* 2.56 MHz clock with 1 ns edges, through 50 Ohm into a clock buffer on vddd,
* so that its swing follows the digital supply as it ramps
* The points every 0.25 ns for 3 ns from the rising edge and for 2 ns from the falling one are
* breakpoints, so no time step through the comparator's regeneration, the retiming flop's clock
* or the falling edge exceeds 0.25 ns. With a 0.5 ns step across the comparator's edge at
* ff_cold the flop kept the previous decision, and with points only every 0.5 ns after the
* rising edge the flop's output flipped in a 0.32 ns step across a falling edge at ff_cold
* (runs/decisions.md). The points 1 and 0.5 ns before each rising edge keep the step into it
* at 0.5 ns or less.
vclk clksrc 0 pwl(0 0 0.25n {vdd/4} 0.5n {vdd/2} 0.75n {3*vdd/4} 1n {vdd} 1.25n {vdd} 1.5n {vdd}
+ 1.75n {vdd} 2n {vdd} 2.25n {vdd} 2.5n {vdd} 2.75n {vdd} 3n {vdd}
+ 195.3125n {vdd} 195.5625n {3*vdd/4} 195.8125n {vdd/2} 196.0625n {vdd/4} 196.3125n 0
+ 196.5625n 0 196.8125n 0 197.3125n 0 389.625n 0 390.125n 0 390.625n 0) r=0
rclk clksrc clkpad 50
xclkpad clkpad 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* power-on reset, released 10 us after the supply ramp: the reference may take that long to start
* (vref_startup), and the DAC's bypasses capture its bias lines within 2 us of rst_n. Released
* at 8 us, at ss_cold the lines were held 17 to 25 mV off their diodes, with Idac 6 % high
* for the seconds that the pseudo-resistors take to pull them back (design notes).
vrst rstsrc 0 pwl(0 0 12u 0 12.002u {vdd})
rrst rstsrc rstpad 100
xrstpad rstpad 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

* source impedance of each input leg, 500 Ohm (1 kOhm differential) unless a deck sets rsource
.param rsource=500
rsp sp inp {rsource}
rsn sn inn {rsource}

xdut inp inn clk vref test_mode rst_n dout vdda vddd 0 modulator

* DOUT drives the self-test counter and an output buffer
xdoutload dout 0 0 vddd vddd doutb sky130_fd_sc_hd__buf_2
