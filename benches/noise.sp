noise: first integrator and its DAC, input-referred noise from 20 Hz to 10 kHz (.noise estimate)
* The integrator runs with its DAC dumped, because a DAC held steered in has no DC operating
* point. A second DAC, on a reference of its own, is steered in (decision +1) into outputs
* held at 0.6 V, and its differential current noise is referred to the input by the post
* script, which also integrates every density over the band and checks the operating point.

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference of the integrator, 0.5 V through 1 kOhm
vrefsrc vrefsrc 0 0.5
rrefsrc vrefsrc vref 1k
xref vref rref_a rref_b vcm vcm vmid ibota ibota2 ibdac vdda 0 vref_vi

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
* reset released: the DAC's gate filters in their normal state
vrst rst_n 0 {vdd}

* 1 GOhm across each Ci for a DC operating point; its pole is near 2 Hz
rdcp vgp outn 1g
rdcn vgn outp 1g

* loads: the adder and the second integrator, held in phase 1 (sampling y1)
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

* Held in phase 1, the second integrator's summing nodes and its CMFB node see only capacitors,
* so gmin alone would set them and rail its outputs. 1 GOhm across each Ci2 and from cmfb to
* the bias diode give them the operating point that phase 2 would restore. The nodes are
* reached by their flattened names.
rdc2p xint2.sump y2n 1g
rdc2n xint2.sumn y2p 1g
rdc2c xint2.cmfb ibota2 1g

* steered DAC on its own reference, with Rref as the two units of the integrator's array
vrefsrc2 vrefsrc2 0 0.5
rrefsrc2 vrefsrc2 vref2 1k
xref2 vref2 rref2_a rref2_b vcm2 vcm2 vmid2 ibota_2 ibota2_2 ibdac2 vdda 0 vref_vi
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

* Current injections into the steered DAC's filtered lines, off except in their own runs. The
* junctions and gmin that set a line's conductance carry no noise in .noise, so the script adds
* 4kTG of each line, with G read at 0.01 Hz and the line's gain to the sense read over the band.
iinjp 0 xdac2.vbp_filtered dc 0 ac 0
iinjn 0 xdac2.vbn_filtered dc 0 ac 0
iinjc 0 xdac2.vbnc_filtered dc 0 ac 0

.control
op
let idac_source_ua = 1e6*i(vheldn)
let idac_sink_ua = -1e6*i(vheldp)
print idac_source_ua idac_sink_ua

* headroom of the steered DAC from its nets, in mV, because the extracted netlist renumbers
* its devices: the test units (always on) for the units, the shared cascodes, the on switches
let dac_source_unit_vds_mv = 1000*(v(xdac2.ps9) - v(xdac2.pc9))
let dac_source_cascode_vds_mv = 1000*(v(xdac2.pc) - v(xdac2.pd))
let dac_source_switch_vds_mv = 1000*(v(xdac2.pd) - v(heldn))
let dac_sink_unit_vds_mv = 1000*(v(xdac2.nc9) - v(xdac2.ns9))
let dac_sink_cascode_vds_mv = 1000*(v(xdac2.nd) - v(xdac2.nc))
let dac_sink_switch_vds_mv = 1000*(v(heldp) - v(xdac2.nd))

* filtered gate lines against their diode nodes, in uV
let dac_vbp_filter_offset_uv = 1e6*(v(xdac2.vbp_filtered) - v(ibdac2))
let dac_vbn_filter_offset_uv = 1e6*(v(xdac2.vbn_filtered) - v(xdac2.vbn))
let dac_vbnc_filter_offset_uv = 1e6*(v(xdac2.vbnc_filtered) - v(xdac2.vbnc))

print v(vgp) v(vgn) v(outp) v(outn) v(vmid) dac_source_unit_vds_mv dac_source_cascode_vds_mv dac_source_switch_vds_mv dac_sink_unit_vds_mv dac_sink_cascode_vds_mv dac_sink_switch_vds_mv dac_vbp_filter_offset_uv dac_vbn_filter_offset_uv dac_vbnc_filter_offset_uv > noise_op.txt

* differential input resistance (2 Rs plus the 1 kOhm source), for the DAC's referral
ac lin 1 1k 1k
let input_resistance = 1/mag(i(vsig))
print input_resistance > noise_input.txt

* Densities with every device's share, on a grid that passes 10 kHz (its last point is 10.02 kHz),
* for the script to integrate over exactly the band.
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsig dec 50 20 10.1k 1
setplot noise1
wrdata noise_integrator.txt all

reset
noise v(sense) vheldp dec 50 20 10.1k 1
setplot noise3
wrdata noise_dac.txt all

* conductance of each filtered line and its gain to the sense
echo "" > noise_lines.txt
alter iinjp acmag = 1
ac lin 1 0.01 0.01
let line_conductance_p = real(1/v(xdac2.vbp_filtered))
echo "line_conductance_p = $&line_conductance_p" >> noise_lines.txt
ac dec 50 20 10.1k
let gain = mag(v(sense))
wrdata noise_line_p.txt gain
alter iinjp acmag = 0
alter iinjn acmag = 1
ac lin 1 0.01 0.01
let line_conductance_n = real(1/v(xdac2.vbn_filtered))
echo "line_conductance_n = $&line_conductance_n" >> noise_lines.txt
ac dec 50 20 10.1k
let gain = mag(v(sense))
wrdata noise_line_n.txt gain
alter iinjn acmag = 0
alter iinjc acmag = 1
ac lin 1 0.01 0.01
let line_conductance_c = real(1/v(xdac2.vbnc_filtered))
echo "line_conductance_c = $&line_conductance_c" >> noise_lines.txt
ac dec 50 20 10.1k
let gain = mag(v(sense))
wrdata noise_line_c.txt gain
alter iinjc acmag = 0
.endc
.end
