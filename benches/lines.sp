lines: DAC bias lines held against their pseudo-resistors with the DAC switching, reset release, operating points
* The DAC switches through the clock block with alternating decisions into the first integrator,
* which carries 1 GOhm across each Ci so that the runs can start from an operating point.
* Device bypass is left off: it breaks charge conservation on the filtered lines.
.option klu reltol=3e-4 trtol=23

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference, 0.5 V through 1 kOhm
vrefsrc vrefsrc 0 0.5
rrefsrc vrefsrc vref 1k
xref vref rref_a rref_b vcm vcm vmid ibota ibota2 ibdac vdda 0 vref_vi

* pins at 0.6 V through 500 Ohm each leg
vpins pins 0 0.6
rinp pins inp 500
rinn pins inn 500

xint1 inp inn vgp vgn y1p y1n y1p y1n test_mode vcm vmid ibota rref_a rref_b vdda 0 integrator1
rdcp vgp y1n 1g
rdcn vgn y1p 1g
xdac vgp vgn dp dn dz test_mode rst_n ibdac vcm vdda 0 dac_rtz
vtm test_mode 0 0

* next stages on the integrator, and 1 GOhm on the nodes that only the phases would set
xint2 y1p y1n y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcm vmid ibota2 vdda 0 integrator2
xadd y1p y1n y2p y2n qp qn 0 adder
rdc2p xint2.sump y2n 1g
rdc2n xint2.sumn y2p 1g
rdc2c xint2.cmfb ibota2 1g

* clock block with decisions alternating each clock, changing 0.6 ns after CLK rises
xclk clk d dout dp dn dz clkc ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vddd 0 clockgen
vdsrc dsrc 0 pulse(0 {vdd} 0.6n 0.2n 0.2n 390.425n 781.25n)
xdbuf dsrc 0 0 vddd vddd d sky130_fd_sc_hd__buf_2

* 2.56 MHz clock with the breakpoints of the loop benches, through 50 Ohm into a clock buffer
* rclk goes to 1 TOhm for the release run, which stops the clock with the DAC dumped.
vclk clksrc 0 pwl(0 0 0.25n {vdd/4} 0.5n {vdd/2} 0.75n {3*vdd/4} 1n {vdd} 1.25n {vdd} 1.5n {vdd}
+ 1.75n {vdd} 2n {vdd} 2.25n {vdd} 2.5n {vdd} 2.75n {vdd} 3n {vdd}
+ 195.3125n {vdd} 195.5625n {3*vdd/4} 195.8125n {vdd/2} 196.0625n {vdd/4} 196.3125n 0
+ 196.5625n 0 196.8125n 0 197.3125n 0 390.625n 0) r=0
rclk clksrc clkpad 50
rclkoff clkpad 0 1meg
xclkpad clkpad 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* reset: rst_n rises at 1 us through 1 kOhm in the release run and sits high otherwise
vrstrise rstrise 0 pwl(0 0 1u 0 1.002u {vdd})
vrsthigh rsthigh 0 {vdd}
rrstrise rstrise rst_n 1k
rrsthigh rsthigh rst_n 1t

* line holds, through 1 TOhm (open) in the release run and 1 Ohm in the held runs
vholdp holdp 0 0.9
vholdn holdn 0 0.9
vholdc holdc 0 1.1
rholdp holdp xdac.vbp_filtered 1t
rholdn holdn xdac.vbn_filtered 1t
rholdc holdc xdac.vbnc_filtered 1t

* estimated wire loads, as in the modulator
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f
cw_y2p y2p 0 30f
cw_y2n y2n 0 30f
cw_qp qp 0 15f
cw_qn qn 0 15f
cw_vcm vcm 0 60f
cw_vmid vmid 0 40f
cw_dp dp 0 10f
cw_dn dn 0 10f
cw_dz dz 0 10f
cw_clk clk 0 20f
cw_ph1 ph1 0 30f
cw_ph1b ph1b 0 30f
cw_ph2 ph2 0 30f
cw_ph2b ph2b 0 30f
cw_ph1e ph1e 0 20f
cw_ph2e ph2e 0 20f
cw_ph1eb ph1eb 0 5f
cw_ph2eb ph2eb 0 5f

.control
set wr_singlescale
set wr_vecnames

* unit currents, source and sink, as the sums of their resistor voltages
set isource = "(8*v(vdda) - v(xdac.ps1) - v(xdac.ps2) - v(xdac.ps3) - v(xdac.ps4) - v(xdac.ps5) - v(xdac.ps6) - v(xdac.ps7) - v(xdac.ps8))"
set isink = "(v(xdac.ns1) + v(xdac.ns2) + v(xdac.ns3) + v(xdac.ns4) + v(xdac.ns5) + v(xdac.ns6) + v(xdac.ns7) + v(xdac.ns8))"

* Release run: reset bypasses on at the operating point, rst_n rising at 1 us, clock stopped
alter rclk 1t
op
alter vholdp dc = v(ibdac)
alter vholdn dc = v(xdac.vbn)
alter vholdc dc = v(xdac.vbnc)
save v(rst_n) v(xdac.release_p) v(xdac.release_n) v(xdac.vbp_filtered) v(xdac.vbn_filtered) v(xdac.vbnc_filtered) v(ibdac) v(xdac.vbn) v(xdac.vbnc)
* 14 us: the loop benches count from 13 us after rst_n, and the capture is read in the last 1 us
tran 10n 14u 0 50n
wrdata lines_release.txt v(rst_n) v(xdac.release_p) v(xdac.release_n) v(xdac.vbp_filtered) v(xdac.vbn_filtered) v(xdac.vbnc_filtered) v(ibdac) v(xdac.vbn) v(xdac.vbnc)

* Held runs: reset released, clock on, lines held through 1 Ohm
delete all
save all
alter rclk 50
alter rrstrise 1t
alter rrsthigh 1k
alter rholdp 1
alter rholdn 1
alter rholdc 1

* lines at their diode nodes, twice because the diodes move slightly with the lines
op
alter vholdp dc = v(ibdac)
alter vholdn dc = v(xdac.vbn)
alter vholdc dc = v(xdac.vbnc)
op
alter vholdp dc = v(ibdac)
alter vholdn dc = v(xdac.vbn)
alter vholdc dc = v(xdac.vbnc)
op
let diode_p = v(ibdac)
let diode_n = v(xdac.vbn)
let diode_c = v(xdac.vbnc)
let source0 = $isource
let sink0 = $isink
set diode_p = "$&diode_p"
set diode_n = "$&diode_n"
set diode_c = "$&diode_c"
set source0 = "$&source0"
set sink0 = "$&sink0"

* saturation margins (Vds - Vdsat) of the DAC at the operating point, DAC dumped into vcm
let dac_source_unit_margin_mv = 1000*(abs(@m.xdac.xmps1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xmps1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let dac_source_cascode_margin_mv = 1000*(abs(@m.xdac.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let dac_sink_unit_margin_mv = 1000*(@m.xdac.xmns1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmns1.msky130_fd_pr__nfet_01v8[vdsat])
let dac_sink_cascode_margin_mv = 1000*(@m.xdac.xmnc.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
let dac_test_source_unit_margin_mv = 1000*(abs(@m.xdac.xmps9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xmps9.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let dac_test_sink_cascode_margin_mv = 1000*(@m.xdac.xmnc9.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmnc9.msky130_fd_pr__nfet_01v8[vdsat])
let dac_vbpc_sink_margin_mv = 1000*(@m.xdac.xmnw.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmnw.msky130_fd_pr__nfet_01v8[vdsat])
let dac_vbnc_source_margin_mv = 1000*(abs(@m.xdac.xmpw.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xmpw.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let dac_vbn_source_margin_mv = 1000*(abs(@m.xdac.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let idac_source_ua = 1e6*abs(@m.xdac.xmps1.msky130_fd_pr__pfet_01v8_lvt[id])*8
let idac_sink_ua = 1e6*@m.xdac.xmns1.msky130_fd_pr__nfet_01v8[id]*8
print dac_source_unit_margin_mv dac_source_cascode_margin_mv dac_sink_unit_margin_mv dac_sink_cascode_margin_mv dac_test_source_unit_margin_mv dac_test_sink_cascode_margin_mv dac_vbpc_sink_margin_mv dac_vbnc_source_margin_mv dac_vbn_source_margin_mv idac_source_ua idac_sink_ua

* Idac (mean of source and sink) per mV on each line, %
alter vholdp dc = $diode_p + 1m
op
let slope = 50*($isource/$source0 + $isink/$sink0 - 2)
echo "idac_per_mv_p = $&slope" > lines_sensitivity.txt
alter vholdp dc = $diode_p
alter vholdn dc = $diode_n + 1m
op
let slope = 50*($isource/$source0 + $isink/$sink0 - 2)
echo "idac_per_mv_n = $&slope" >> lines_sensitivity.txt
alter vholdn dc = $diode_n
alter vholdc dc = $diode_c + 1m
op
let slope = 50*($isource/$source0 + $isink/$sink0 - 2)
echo "idac_per_mv_c = $&slope" >> lines_sensitivity.txt
alter vholdc dc = $diode_c

* Each held run starts from its operating point, where the source carries the lines' static
* conduction, and averages over clocks 2 and 3 (one period of the decisions). The capacitive
* currents of a held node average to zero in periodic steady state. What the transient leaves of
* them is kept apart from the conduction currents of the devices on the line.
save all
+ @m.xdac.xmfp.msky130_fd_pr__pfet_01v8[id] @m.xdac.xmfp.msky130_fd_pr__pfet_01v8[ibd]
+ @m.xdac.xmbp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdac.xmbp.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xdac.xmfn.msky130_fd_pr__pfet_01v8[id] @m.xdac.xmfn.msky130_fd_pr__pfet_01v8[ibd]
+ @m.xdac.xmbn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdac.xmbn.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdac.xmfc.msky130_fd_pr__pfet_01v8[id] @m.xdac.xmfc.msky130_fd_pr__pfet_01v8[ibd]
+ @m.xdac.xmbc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdac.xmbc.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdac.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
echo "offset_mv static_p static_n static_c conduction_p conduction_n conduction_c source_p source_n source_c" > lines_held.txt
foreach offset -2 2 0
  alter vholdp dc = $diode_p + $offset*1m
  alter vholdn dc = $diode_n + $offset*1m
  alter vholdc dc = $diode_c + $offset*1m
  op
  let static_p = -i(vholdp)
  let static_n = -i(vholdn)
  let static_c = -i(vholdc)
  set static = "$&static_p $&static_n $&static_c"
  tran 0.5n 1.171875u 0 5n
  * conduction out of each line into its pseudo-resistor and bypass, channel and drain
  * junction, whose signs differ between NMOS and PMOS in the model's convention
  let conduction_p = @m.xdac.xmfp.msky130_fd_pr__pfet_01v8[id] + @m.xdac.xmfp.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xmbp.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdac.xmbp.msky130_fd_pr__nfet_01v8_lvt[ibd]
  let conduction_n = @m.xdac.xmfn.msky130_fd_pr__pfet_01v8[id] + @m.xdac.xmfn.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xmbn.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdac.xmbn.msky130_fd_pr__pfet_01v8_lvt[ibd]
  let conduction_c = @m.xdac.xmfc.msky130_fd_pr__pfet_01v8[id] + @m.xdac.xmfc.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xmbc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdac.xmbc.msky130_fd_pr__pfet_01v8_lvt[ibd]
  meas tran held_p avg conduction_p from=390.625n to=1.171875u
  meas tran held_n avg conduction_n from=390.625n to=1.171875u
  meas tran held_c avg conduction_c from=390.625n to=1.171875u
  meas tran source_p avg i(vholdp) from=390.625n to=1.171875u
  meas tran source_n avg i(vholdn) from=390.625n to=1.171875u
  meas tran source_c avg i(vholdc) from=390.625n to=1.171875u
  echo "$offset $static $&held_p $&held_n $&held_c $&source_p $&source_n $&source_c" >> lines_held.txt
end

* sink cascode on the DAC edges of the last held run (lines at their diodes), and the virtual
* grounds' dips
let cascode_margin = 1000*(@m.xdac.xmnc.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
meas tran dac_sink_cascode_edge_margin_mv min cascode_margin from=390.625n to=1.171875u
meas tran vgp_mean avg v(vgp) from=390.625n to=1.171875u
meas tran vgn_mean avg v(vgn) from=390.625n to=1.171875u
meas tran vgp_low min v(vgp) from=390.625n to=1.171875u
meas tran vgn_low min v(vgn) from=390.625n to=1.171875u
let virtual_ground_dip_mv = 1000*max(vgp_mean - vgp_low, vgn_mean - vgn_low)
print dac_sink_cascode_edge_margin_mv virtual_ground_dip_mv
.endc
.end
