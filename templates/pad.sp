* pad-tables runs of {{cell}}, mode {{mode}}, corner {{corner}}
.lib "{{library}}" {{corner}}
.include "{{netlist}}"

* supplies
vvddio vddio 0 {{vddio}}
vvccd vccd 0 {{vccd}}
vvss vss 0 0

* PAD source. Each analysis sets its level, the weights of the ramp and the
* step, and a series resistance (R_fixture in the transients, 0 otherwise),
* so the ramps, the fixtures and the C_comp step share one load of the deck.
vramp ramp 0 pwl(0 0 {{ramp_time}} 1)
vstep stepin 0 pwl(0 0 1 0)
vpad_base pad_base 0 0
vpad_span pad_span 0 0
vpad_step pad_step 0 0
vpad_r pad_r 0 0
bpad padx 0 v = v(pad_base) + v(pad_span) * v(ramp) + v(pad_step) * (v(stepin) - 0.5) - v(pad_r) * i(vsense)
vsense padx pad 0

* mode and data. The dc value of OUT serves the op of the settled high
* level, and each analysis sets its pwl.
voe_n oe_n 0 {{vccd}}
vout out 0 dc 0 pwl(0 0 1 0)
vdm2 dm2 0 {{dm2}}
vdm1 dm1 0 {{dm1}}
vdm0 dm0 0 {{dm0}}
vslow slow 0 {{slow}}

* AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM[2] DM[1] DM[0]
* ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR
* IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H
* SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q
* VSWITCH VTRIP_SEL
xpad amuxbus_a amuxbus_b vss vss vss dm2 dm1 dm0
+ vddio vddio vss vccd vss vddio vss
+ vss in in_h vccd oe_n out pad pad_a_esd_0_h pad_a_esd_1_h pad_a_noesd_h
+ slow tie_hi_esd tie_lo_esd vccd vccd vddio vddio vddio vss vss vss vss
+ vddio vss {{cell}}

* DC paths for outputs that float
rin in vss 1g
rin_h in_h vss 1g
rtie_hi tie_hi_esd vss 1g
rtie_lo tie_lo_esd vss 1g
ramux_a amuxbus_a vss 1g
ramux_b amuxbus_b vss 1g

.control
set wr_singlescale
set wr_vecnames
{{points}}
rusage time totiter
.endc
.end
