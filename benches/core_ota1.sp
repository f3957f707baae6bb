core_ota1: drawn first integrator alone, differential loop gain of OTA1
* The analog configuration simulates only drawn cells, so the reference and the DAC are not in
* this deck. The bias comes from bench sources through real impedances, and the adder and a
* stand-in for the second integrator's sampling switch load the outputs as in the ota1 bench.
* The dumped DAC adds a few tens of fF to the virtual grounds, against some pF of the input
* pair's gates, and is left out.

vdda vdda 0 {vdd}

* bias: Iref = 0.5 V across the integrator's own Rref units, and a quarter of it drawn out of
* ibota through a 5 MOhm output resistance, as the reference's NMOS mirror does
vrefsrc rrefsrc 0 0.5
vrefsense rrefsrc rref_a 0
vrefreturn rref_b 0 0
fbias ibota 0 vrefsense 0.25
rbias ibota 0 5meg

* common mode of the inputs and of the test ties, vmid from a divider as in the reference
vpins pins 0 0.6
rinp pins inp 500
rinn pins inn 500
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 100
rmid1 vdda vmid 200k
rmid2 vmid 0 200k
rtm test_mode 0 100

xint inp inn vgp vgn outp outn fbp fbn test_mode vcm vmid ibota rref_a rref_b vdda 0 integrator1

* An integrator leaves its differential output without a DC operating point. 1 GOhm across
* each Ci sets it and puts its pole near 2 Hz, seven decades below the crossover.
rdcp vgp fbn 1g
rdcn vgn fbp 1g

* loads: the adder's R1 and R2 into y2 held at vdd/2, and the sampling stand-in (0.4 pF, 1 kOhm to vcm)
XR1P outp qp 0 sky130_fd_pr__res_high_po_0p35 l=995
XR2P qp y2 0 sky130_fd_pr__res_high_po_0p35 l=597
XR1N outn qn 0 sky130_fd_pr__res_high_po_0p35 l=995
XR2N qn y2 0 sky130_fd_pr__res_high_po_0p35 l=597
vy2 y2 0 {vdd/2}
XCSP outp csp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCSN outn csn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRSWP csp vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.1
XRSWN csn vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.1

* Tian probe, differential: voltage injection (tv=1) then current injection (ti=1)
vtp outp fbp dc 0 ac {tv}
vtn outn fbn dc 0 ac {-tv}
itp 0 outp dc 0 ac {ti}
itn 0 outn dc 0 ac {-ti}
.param tv=1 ti=0

.control
save v(outp) v(outn) v(vgp) v(vgn) v(vmid) v(ibota) i(vtp) i(vtn) i(vdda) i(vrefsense)

* operating point
op
let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vmid))
let vg_mv = 1000*((v(vgp) + v(vgn))/2 - 0.6)
let ibota_ua = 0.25e6*i(vrefsense)
let idda_ua = -1e6*i(vdda)
print out_cm_mv vg_mv ibota_ua idda_ua
if abs(out_cm_mv) > 50 or abs(vg_mv) > 20
  echo "error: the operating point is off, outputs $&out_cm_mv mV from vmid, virtual grounds $&vg_mv mV from 0.6 V"
  quit 1
end

* loop gain: T = (Tv Ti - 1)/(Tv + Ti + 2), from half the differential quantities
ac dec 20 10 1g
let probe_v = (v(outp) - v(outn))/2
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
.endc
.end
