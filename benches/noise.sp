noise: first integrator and its DAC, input-referred noise from 20 Hz to 10 kHz (.noise estimate)
* The integrator runs with its DAC dumped, because a DAC held steered in has no DC operating
* point. A second DAC, on a reference of its own, is steered in (decision +1) into outputs
* held at 0.6 V, and its differential current noise is referred to the input by the post
* script. The script also checks the integrator's operating point.

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference of the integrator, 0.5 V through 1 kOhm
vrefsrc vrefsrc 0 0.5
rrefsrc vrefsrc vref 1k
xref vref rref_a rref_b vcm vmid ibota ibota2 ibdac vdda 0 vref_vi
* stand-in for the second OTA's bias diode on ibota2
XMBIAS2 ibota2 ibota2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pins at 0.6 V through 500 Ohm each leg, the differential signal in series with the positive leg
vpins pins 0 0.6
vsig pins sigp dc 0 ac 1
rinp sigp inp 500
rinn pins inn 500

xint inp inn vgp vgn outp outn outp outn test_mode vcm vmid ibota rref_a rref_b vdda 0 integrator1

* DAC dumped
xdac vgp vgn dlow dlow dhigh test_mode rst_n ibdac vcm vdda 0 dac_rtz
rdlow dlow 0 100
rdhigh vddd dhigh 100
rtm test_mode 0 100
* reset released: the DAC's bias filters in their normal state
vrst rst_n 0 {vdd}

* 1 GOhm across each Ci for a DC operating point; its pole is near 2 Hz
rdcp vgp outn 1g
rdcn vgn outp 1g

* loads as in the ota1 bench: the adder with the second integrator's outputs at vdd/2,
* and a 0.4 pF stand-in for the sampling capacitor
xadd outp outn y2 y2 qp qn 0 adder
vy2 y2 0 {vdd/2}
XCSP outp csp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCSN outn csn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRSWP csp vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.1
XRSWN csn vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.1

* steered DAC on its own reference, with Rref as the two units of the integrator's array
vrefsrc2 vrefsrc2 0 0.5
rrefsrc2 vrefsrc2 vref2 1k
xref2 vref2 rref2_a rref2_b vcm2 vmid2 ibota_2 ibota2_2 ibdac2 vdda 0 vref_vi
XRREF2A rref2_a rref2_b 0 sky130_fd_pr__res_high_po_1p41 l=33.53
XRREF2B rref2_a rref2_b 0 sky130_fd_pr__res_high_po_1p41 l=33.53
XMBIAS3 ibota_2 ibota_2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMBIAS4 ibota2_2 ibota2_2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdac2 heldp heldn dhigh dlow dlow test_mode rst_n ibdac2 vcm2 vdda 0 dac_rtz
* ngspice's noise analysis needs an AC value on its input source, even an unused one
vheldp heldp 0 dc 0.6 ac 1
vheldn heldn 0 dc 0.6
* noiseless sense of i(vgp) - i(vgn) into the DAC's outputs, 1 V per A
hheldp sensep 0 vheldp 1
hheldn sense sensep vheldn -1

.control
op
print v(vgp) v(vgn) v(outp) v(outn) v(vmid) > noise_op.txt
let idac_source_ua = 1e6*i(vheldn)
let idac_sink_ua = -1e6*i(vheldp)
print idac_source_ua idac_sink_ua

* differential input resistance (2 Rs plus the 1 kOhm source), for the DAC's referral
ac lin 1 1k 1k
let input_resistance = 1/mag(i(vsig))
print input_resistance > noise_input.txt

noise v(outp,outn) vsig dec 10 20 10k 1
print all > noise_integrator.txt

reset
noise v(sense) vheldp dec 10 20 10k 1
print all > noise_dac.txt
.endc
.end
