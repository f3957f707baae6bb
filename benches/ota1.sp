ota1: first integrator, differential loop gain and output common-mode step
* A differential Tian probe sits between each OTA output and its feedback pin. The DAC is
* present and dumped, the second integrator and the adder load the outputs, and the pins sit
* at 0.6 V behind 500 Ohm.

* supplies, ramped for the transient (the operating point of the AC runs uses the DC value)
vdda vdda 0 dc {vdd} pwl(0 0 2u {vdd})
vddd vddd 0 dc {vdd} pwl(0 0 2u {vdd})
* the reference and the second integrator have their own supplies, so that idda_ua is the
* integrator's and the DAC's alone
vddref vddref 0 dc {vdd} pwl(0 0 2u {vdd})
vdd2 vdd2 0 dc {vdd} pwl(0 0 2u {vdd})

* reference, 0.5 V through 1 kOhm
vrefsrc vrefsrc 0 0.5
rrefsrc vrefsrc vref 1k
xref vref rref_a rref_b vcm vcm vmidref ibota ibota2 ibdac vddref 0 vref_vi

* 10 mV common-mode step in series with vmid, at 20 us
vstep vmid vmidref dc 0 pwl(0 0 20u 0 20.001u 10m)

* pins at 0.6 V through 500 Ohm each leg
vpins pins 0 0.6
rinp pins inp 500
rinn pins inn 500

xint inp inn vgp vgn outp outn fbp fbn test_mode vcm vmid ibota rref_a rref_b vdda 0 integrator1

* DAC dumped: dz high, dp and dn low, test mode off
xdac vgp vgn dp dn dz test_mode rst_n ibdac vcm vdda 0 dac_rtz
vdz dzsrc 0 dc {vdd} pwl(0 0 2u {vdd})
rdz dzsrc dz 100
rdp dp 0 100
rdn dn 0 100
rtm test_mode 0 100
* power-on reset released at 8 us, after the reference has started
vrst rstsrc 0 dc {vdd} pwl(0 0 8u 0 8.002u {vdd})
rrst rstsrc rst_n 100

* An integrator leaves its differential output without a DC operating point. 1 GOhm across
* each Ci sets it and puts its pole near 2 Hz, seven decades below the crossover.
rdcp vgp fbn 1g
rdcn vgn fbp 1g

* loads: the second integrator held in phase 1, where Cs hangs on the outputs, and the adder
* Its summing nodes float while the phases are held, so leakage sets its outputs in the
* operating point (y2_cm_v, from 0.26 V to the rail over the corners). They reach the
* integrator's outputs only through the adder's 1.6 MOhm.
xint2 outp outn y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcm vmidref ibota2 vdd2 0 integrator2
xadd outp outn y2p y2n qp qn 0 adder
rph1 vddd ph1 100
rph1e vddd ph1e 100
rph1b ph1b 0 100
rph1eb ph1eb 0 100
rph2 ph2 0 100
rph2e ph2e 0 100
rph2b vddd ph2b 100
rph2eb vddd ph2eb 100

* estimated wire loads, as in the modulator
cw_y1p outp 0 40f
cw_y1n outn 0 40f
cw_y2p y2p 0 30f
cw_y2n y2n 0 30f
cw_qp qp 0 15f
cw_qn qn 0 15f
cw_vcm vcm 0 60f
cw_vmid vmid 0 40f

* Tian probe, differential: voltage injection (tv=1) then current injection (ti=1)
vtp outp fbp dc 0 ac {tv}
vtn outn fbn dc 0 ac {-tv}
itp 0 outp dc 0 ac {ti}
itn 0 outn dc 0 ac {-ti}
.param tv=1 ti=0

.control
save v(outp) v(outn) v(vgp) v(vgn) v(vmid) v(y2p) v(y2n) i(vtp) i(vtn) i(vdda) v(vdda) v(xint.xota.tail) v(xint.xota.t2)

* operating point
op
let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vmid))
let vg_mv = 1000*((v(vgp) + v(vgn))/2 - 0.6)
let idda_ua = -1e6*i(vdda)
* tail voltages from nets, because the extracted netlist renumbers its devices
let tail1_vsd_mv = 1000*(v(vdda) - v(xint.xota.tail))
let tail2_vds_mv = 1000*v(xint.xota.t2)
let y2_cm_v = (v(y2p) + v(y2n))/2
print out_cm_mv vg_mv idda_ua tail1_vsd_mv tail2_vds_mv y2_cm_v

* saturation margins, Vds - Vdsat from the devices (the kit reports both as positive for PMOS)
let pair1_margin = @m.xint.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xint.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair2_margin = @m.xint.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xint.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_margin_mv = 1000*pair1_margin
if pair2_margin < pair1_margin
  let pair_margin_mv = 1000*pair2_margin
end
let pair_vdsat_mv = 1000*@m.xint.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail1_margin_mv = 1000*(@m.xint.xota.xmt.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xint.xota.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail2_margin_mv = 1000*(@m.xint.xota.xm16.msky130_fd_pr__nfet_01v8[vds] - @m.xint.xota.xm16.msky130_fd_pr__nfet_01v8[vdsat])
print pair_margin_mv pair_vdsat_mv tail1_margin_mv tail2_margin_mv

* loop gain: T = (Tv Ti - 1)/(Tv + Ti + 2), from half the differential quantities
ac dec 20 10 1g
let probe_v = (v(outp) - v(outn))/2
let ota_gain = (v(outp) - v(outn))/(v(vgp) - v(vgn))
meas ac dc_gain_db find vdb(ota_gain) at=10
alterparam tv=0
alterparam ti=1
reset
ac dec 20 10 1g
let probe_i = (i(vtp) - i(vtn))/2
let t_voltage = -ac1.probe_v/(ac1.probe_v - 1)
let t_current = (1 - probe_i)/probe_i
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 cross=last
meas ac crossover_deg find loop_deg at=crossover_hz
let margin = 180 + crossover_deg
let pm_deg = margin - 360*floor((margin + 180)/360)
let gbw_mhz = crossover_hz/1e6
print pm_deg gbw_mhz

* common-mode step, from the supply ramp
alterparam ti=0
reset
tran 2n 26u
let out_cm = (v(outp) + v(outn))/2
meas tran cm_before avg out_cm from=19u to=20u
meas tran cm_after avg out_cm from=25u to=26u
meas tran cm_peak max out_cm from=20u to=26u
let cm_step_mv = 1000*(cm_after - cm_before)
if abs(cm_step_mv - 10) > 2
  echo "error: the output common mode moved $&cm_step_mv mV for a 10 mV step"
  quit 1
end
let cm_overshoot_pct = 100*(cm_peak - cm_after)/(cm_after - cm_before)
print cm_step_mv cm_overshoot_pct
.endc
.end
