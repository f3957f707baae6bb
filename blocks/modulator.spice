* oromixedloop modulator top level

.subckt modulator inp inn clk vref test_mode rst_n dout vdda vddd vss

* bias and references, with the vcm buffer's feedback pin tied to vcm
xref vref rref_a rref_b vcm vcm vmid ibota ibota2 ibdac vdda vss vref_vi

* first integrator and its DAC; the feedback capacitors end on fbp and fbn,
* tied here to the outputs, so a loop-gain probe can go between them
xint1 inp inn vgp vgn y1p y1n y1p y1n test_mode vcm vmid ibota rref_a rref_b vdda vss integrator1
xdac vgp vgn dp dn dz test_mode rst_n ibdac vcm vdda vss dac_rtz

* second integrator, adder and quantizer
xint2 y1p y1n y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vcm vmid ibota2 vdda vss integrator2
xadd y1p y1n y2p y2n qp qn vss adder
xcmp qp qn clkc decision decisionb vdda vss comparator

* clocks, retiming and DAC window
xclk clk decision dout dp dn dz clkc ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vddd vss clockgen

* estimated wire loads
cw_y1p y1p vss 40f
cw_y1n y1n vss 40f
cw_y2p y2p vss 30f
cw_y2n y2n vss 30f
cw_qp qp vss 15f
cw_qn qn vss 15f
cw_vcm vcm vss 60f
cw_vmid vmid vss 40f
cw_dp dp vss 10f
cw_dn dn vss 10f
cw_dz dz vss 10f
cw_clk clk vss 20f
cw_clkc clkc vss 20f
cw_decision decision vss 15f
cw_ph1 ph1 vss 30f
cw_ph1b ph1b vss 30f
cw_ph2 ph2 vss 30f
cw_ph2b ph2b vss 30f
cw_ph1e ph1e vss 20f
cw_ph2e ph2e vss 20f
cw_ph1eb ph1eb vss 5f
cw_ph2eb ph2eb vss 5f

.ends modulator
