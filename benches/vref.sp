vref: reference start-up on the DAC current, vcm buffer loop gain, vref step and vcm load steps

.param tv=0 ti=0 iload=0

* supplies from a 10 us ramp, with the loads on their own so that vdda carries the reference alone
* (the loop-gain runs take the DC values)
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vddl vddl 0 dc {vdd} pwl(0 0 10u {vdd})
vddd vddd 0 dc {vdd} pwl(0 0 10u {vdd})

* 0.5 V reference through 1 kOhm, rising with the supply, then a 10 mV step at 74 us
vrefsrc vrefsrc 0 dc 0.5 pwl(0 0 10u 0.5 74u 0.5 74.01u 0.51)
rrefsrc vrefsrc vref 1k

xref vref rref_a rref_b vcm vcmfb vmid ibota ibota2 ibdac vdda 0 vref_vi

* first integrator for Rref, the OTA bias on ibota and the input ties on vcm
vpins pins 0 dc 0.6 pwl(0 0 10u 0.6)
rinp pins inp 500
rinn pins inn 500
xint1 inp inn vg1p vg1n y1p y1n y1p y1n test_mode vcm vmid ibota rref_a rref_b vddl 0 integrator1

* second integrator on ibota2, held in phase 1 so that its bottom plates sit on vcm
xint2 y1p y1n y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcm vmid ibota2 vddl 0 integrator2
rph1 vddd ph1 100
rph1e vddd ph1e 100
rph1b ph1b 0 100
rph1eb ph1eb 0 100
rph2 ph2 0 100
rph2e ph2e 0 100
rph2b vddd ph2b 100
rph2eb vddd ph2eb 100

* DAC steered, source into vgn and sink out of vgp, each through 300 Ohm of poly into 0.6 V
xdac vgp vgn dp dn dz test_mode rst_n ibdac vcm vddl 0 dac_rtz
rdp vddd dp 100
rdn dn 0 100
rdz dz 0 100
rtm test_mode 0 100
visource vgn nsource 0
visink nsink vgp 0
XRLS nsource hold 0 sky130_fd_pr__res_high_po_5p73 l=4
XRLK nsink hold 0 sky130_fd_pr__res_high_po_5p73 l=4
vhold hold 0 dc 0.6 pwl(0 0 10u 0.6)

* power-on reset through a standard-cell buffer, released at 36 us after the quiet window
* Once rst_n is high the DAC's gate filters hold its current, so start-up is read before the
* release and the release's own shift after it.
vrst rstsrc 0 dc {vdd} pwl(0 0 36u 0 36.002u {vdd})
rrst rstsrc rstpad 100
xrstpad rstpad 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

* estimated wire loads, as in the modulator
cw_vcm vcm 0 60f
cw_vmid vmid 0 40f
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f

* vcm load steps of 150 uA, out of vcm from 46 us, into it from 60 us
ivcm vcm 0 dc {iload} pwl(0 0 46u 0 46.01u 150u 56u 150u 56.01u 0 60u 0 60.01u -150u 70u -150u 70.01u 0)

* Tian probe in the vcm buffer's feedback path
vtv vcm vcmfb dc 0 ac {tv}
iti 0 vcm dc 0 ac {ti}

.control
save v(vcm) v(vmid) v(rref_a) v(vdda) v(xref.atail) i(visource) i(visink) i(vdda)

* operating point, which the loop gain is taken at
op
let source_op = i(visource)
let sink_op = i(visink)
let idac_op_ua = 1e6*source_op
if idac_op_ua < 40
  echo "error: the operating point has $&idac_op_ua uA of DAC current; the reference did not start"
  quit 1
end

* the vcm buffer's pull-up, Vds - Vdsat at idle
let pullup_margin_mv = 1000*(@m.xref.xmbp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xref.xmbp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print pullup_margin_mv

* reference amplifier, Vsd - Vdsat of the pair (worse side) and of its tail
let pair1_margin = @m.xref.xma1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xref.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair2_margin = @m.xref.xma2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xref.xma2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let ref_pair_margin_mv = 1000*pair1_margin
if pair2_margin < pair1_margin
  let ref_pair_margin_mv = 1000*pair2_margin
end
let ref_tail_margin_mv = 1000*(@m.xref.xmt.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xref.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print ref_pair_margin_mv ref_tail_margin_mv

* vcm buffer loop gain, idle and with 150 uA out of and into vcm
* T = (Tv Ti - 1)/(Tv + Ti + 2) from the voltage and the current injection

* idle
alterparam tv=1
reset
ac dec 20 1k 1g
let probe_v = v(vcm)
alterparam tv=0
alterparam ti=1
reset
ac dec 20 1k 1g
let probe_i = i(vtv)
let t_voltage = -ac1.probe_v/(ac1.probe_v - 1)
let t_current = (1 - probe_i)/probe_i
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 cross=last
meas ac crossover_deg find loop_deg at=crossover_hz
let margin = 180 + crossover_deg
let pm = margin - 360*floor((margin + 180)/360)

* 150 uA out of vcm
alterparam iload=150u
alterparam tv=1
alterparam ti=0
reset
ac dec 20 1k 1g
let probe_v = v(vcm)
alterparam tv=0
alterparam ti=1
reset
ac dec 20 1k 1g
let probe_i = i(vtv)
let t_voltage = -ac3.probe_v/(ac3.probe_v - 1)
let t_current = (1 - probe_i)/probe_i
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 cross=last
meas ac crossover_deg find loop_deg at=crossover_hz
let margin = 180 + crossover_deg
let pm = margin - 360*floor((margin + 180)/360)

* 150 uA into vcm
alterparam iload=-150u
alterparam tv=1
alterparam ti=0
reset
ac dec 20 1k 1g
let probe_v = v(vcm)
alterparam tv=0
alterparam ti=1
reset
ac dec 20 1k 1g
let probe_i = i(vtv)
let t_voltage = -ac5.probe_v/(ac5.probe_v - 1)
let t_current = (1 - probe_i)/probe_i
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 cross=last
meas ac crossover_deg find loop_deg at=crossover_hz
let margin = 180 + crossover_deg
let pm = margin - 360*floor((margin + 180)/360)

* worst of the three
let vcm_pm_deg = ac2.pm
if ac4.pm < vcm_pm_deg
  let vcm_pm_deg = ac4.pm
end
if ac6.pm < vcm_pm_deg
  let vcm_pm_deg = ac6.pm
end
let vcm_crossover_mhz = ac2.crossover_hz/1e6
print vcm_pm_deg vcm_crossover_mhz

* start-up, loop step and load steps
alterparam iload=0
alterparam ti=0
reset
tran 10n 90u 0 20n
meas tran idac_source find i(visource) at=33u
meas tran idac_sink find i(visink) at=33u
meas tran idda find i(vdda) at=33u
meas tran vcm_v find v(vcm) at=33u
meas tran vmid_v find v(vmid) at=33u
meas tran vrref find v(rref_a) at=33u
meas tran vatail find v(xref.atail) at=33u
meas tran vdda_end find v(vdda) at=33u
let idac_source_ua = 1e6*idac_source
let idac_sink_ua = 1e6*idac_sink
let ivdda_ua = -1e6*idda
let vref_err_mv = 1000*(vrref - 0.5)
let vref_err_abs_mv = abs(vref_err_mv)
let tail_vsd_v = vdda_end - vatail
print idac_source_ua idac_sink_ua ivdda_ua vcm_v vmid_v vref_err_mv vref_err_abs_mv tail_vsd_v

* The operating point's currents go along as columns: start-up must end where they are.
set wr_singlescale
set wr_vecnames
let source_op = 0*time + op1.source_op
let sink_op = 0*time + op1.sink_op
wrdata vref.txt i(visource) i(visink) source_op sink_op v(rref_a) v(vcm)
.endc
.end
