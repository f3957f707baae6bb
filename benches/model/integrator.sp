model integrator: first integrator, OTA DC transfer, OTA gain and bandwidth, input coefficient
* The DAC is present and dumped, the second integrator (held in phase 1) and the adder load the
* outputs, and the pins sit at 0.6 V behind 500 Ohm a leg with the differential source in series
* with the positive leg.

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference, 0.5 V through 1 kOhm
vrefsrc vrefsrc 0 0.5
rrefsrc vrefsrc vref 1k
xref vref rref_a rref_b vcm vcm vmid ibota ibota2 ibdac vdda 0 vref_vi

vpins pins 0 0.6
vsig pins sigp dc 0 ac 1
rinp sigp inp 500
rinn pins inn 500

xint inp inn vgp vgn outp outn outp outn test_mode vcm vmid ibota rref_a rref_b vdda 0 integrator1

* DAC dumped, reset released
xdac vgp vgn dlow dlow dhigh test_mode rst_n ibdac vcm vdda 0 dac_rtz
rdlow dlow 0 100
rdhigh vddd dhigh 100
rtm test_mode 0 100
vrst rst_n 0 {vdd}

* 1 GOhm across each Ci gives the DC operating point; the loop gain through it is below 0.1,
* so the DC sweep reads the OTA's own transfer
rdcp vgp outn 1g
rdcn vgn outp 1g

xadd outp outn y2p y2n qp qn 0 adder
xint2 outp outn y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcm vmid ibota2 vdda 0 integrator2
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph1e ph1e 0 {vdd}
vph1eb ph1eb 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vph2e ph2e 0 0
vph2eb ph2eb 0 {vdd}
rdc2p xint2.sump y2n 1g
rdc2n xint2.sumn y2p 1g
rdc2c xint2.cmfb ibota2 1g

* estimated wire loads, as in the modulator
cw_y1p outp 0 40f
cw_y1n outn 0 40f
cw_y2p y2p 0 30f
cw_y2n y2n 0 30f

.control
set wr_singlescale
set wr_vecnames

op
let vd_offset_uv = 1e6*(v(vgp) - v(vgn))
let y1_offset_mv = 1000*(v(outp) - v(outn))
print vd_offset_uv y1_offset_mv

* DC transfer: y1 against the OTA's differential input, over the output range at 70 dB or more
* Each point of this sweep needs gmin stepping, about 4 s, so the points are few.
dc vsig -0.4m 0.4m 50u
let y1 = v(outp) - v(outn)
let vd = v(vgp) - v(vgn)
wrdata integrator_dc.txt y1 vd

* input coefficient and OTA gain: y1 over the source at 1 kHz, y1 over vd at 10 Hz and its unity crossing
ac dec 20 10 1g
let ota_gain_db = db((v(outp) - v(outn))/(v(vgp) - v(vgn)))
let input_gain = mag(v(outp) - v(outn))
let input_current = mag(i(vsig))
meas ac ota_dc_gain_db find ota_gain_db at=10
meas ac ota_gbw_hz when ota_gain_db=0 cross=last
meas ac input_gain_1k find input_gain at=1k
meas ac input_current_1k find input_current at=1k
print ota_dc_gain_db ota_gbw_hz input_gain_1k input_current_1k > integrator_ac.txt
.endc
.end
