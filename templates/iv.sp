* pad-tables I-V ramps of {{cell}}, mode {{mode}}, corner {{corner}}
.lib "{{library}}" {{corner}}
.include "{{netlist}}"

* supplies
vvddio vddio 0 {{vddio}}
vvccd vccd 0 {{vccd}}
vvss vss 0 0

* quasi-static pad ramp from ramp_start to ramp_stop
vramp ramp 0 pwl(0 0 {{ramp_time}} 1)
vramp_start ramp_start 0 {{ramp_start}}
vramp_stop ramp_stop 0 {{ramp_stop}}
bpad padx 0 v = v(ramp_start) + (v(ramp_stop) - v(ramp_start)) * v(ramp)
vsense padx pad 0

* mode and data
voe_n oe_n 0 {{vccd}}
vout out 0 0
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
.endc
.end
