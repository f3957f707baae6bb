model dac: DAC differential current against the voltage across its outputs, both decisions
* The DAC is steered into two held nodes around 0.6 V on the reference of the modulator, with
* Rref as the two units of the first integrator's array and the OTA bias lines on diodes.

.param decision=1

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

vrefsrc vrefsrc 0 0.5
rrefsrc vrefsrc vref 1k
xref vref rref_a rref_b vcm vcm vmid ibota ibota2 ibdac vdda 0 vref_vi
XRREFA rref_a rref_b 0 sky130_fd_pr__res_high_po_1p41 l=33.53
XRREFB rref_a rref_b 0 sky130_fd_pr__res_high_po_1p41 l=33.53
XMBIAS1 ibota ibota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMBIAS2 ibota2 ibota2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* steering: dp high for decision +1 (source into vgn, sink from vgp), dn high for -1
vdp dp 0 {vdd*(1+decision)/2}
vdn dn 0 {vdd*(1-decision)/2}
rdz dz 0 100
rtm test_mode 0 100
vrst rst_n 0 {vdd}
xdac heldp heldn dp dn dz test_mode rst_n ibdac vcm vdda 0 dac_rtz

* outputs held at 0.6 V +- vd/2, each through a sense source; into_vgp and into_vgn are the
* currents that the held sources feed into the outputs, which the DAC draws
vctl vd 0 0
bheldp sidep 0 v = 0.6 + v(vd)/2
bheldn siden 0 v = 0.6 - v(vd)/2
vsensep sidep heldp 0
vsensen siden heldn 0

.control
set wr_singlescale
set wr_vecnames
dc vctl -40m 40m 4m
let into_vgp = i(vsensep)
let into_vgn = i(vsensen)
wrdata dac_plus.txt into_vgp into_vgn
alterparam decision=-1
reset
dc vctl -40m 40m 4m
let into_vgp = i(vsensep)
let into_vgn = i(vsensen)
wrdata dac_minus.txt into_vgp into_vgn
.endc
.end
