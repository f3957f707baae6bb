overload: whole modulator, +0.25 of full scale, a burst of +1.2 of full scale, then back
.include ../blocks/modulator.spice
.include loop.inc

* +0.25 of full scale, then 1.2 from clock 128 to clock 192 (50 to 75 us) with 10 ns ramps
* The burst puts the legs at 0 and 1.2 V, the widest that keeps the input ties' junctions off.
.param vicm=0.6
vsp sp 0 pwl(0 {vicm+0.125} 50u {vicm+0.125} 50.01u {vicm+0.6} 75u {vicm+0.6} 75.01u {vicm+0.125})
vsn sn 0 pwl(0 {vicm-0.125} 50u {vicm-0.125} 50.01u {vicm-0.6} 75u {vicm-0.6} 75.01u {vicm-0.125})
vtest test_mode 0 0

.control
save v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn)
* the 10 ns step ceiling goes with the simulator settings of loop.inc
tran 0.5n 126u 0 10n
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.clkc) v(xdut.qp) v(xdut.qn)
.endc
.end
