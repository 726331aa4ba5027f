* point {{index}}: ramps at VDDIO {{vddio}} V, {{temp}} C, PAD {{ramp_start}} to {{ramp_stop}} V
alter vvddio dc = {{vddio}}
option temp = {{temp}}
option reltol = {{reltol}}
option trtol = {{trtol}}
alter vpad_base dc = {{ramp_start}}
alter vpad_span dc = {{ramp_width}}
alter vpad_step dc = 0
alter vpad_r dc = 0
alter @vstep[pwl] = [ 0 0 1 0 ]

* driver off
alter voe_n dc = {{vccd}}
alter @vout[pwl] = [ 0 0 1 0 ]
tran {{step}} {{ramp_time}} 0 {{step}}
wrdata off_{{index}}.txt v(pad) i(vsense)
destroy all

* driving low
alter voe_n dc = 0
tran {{step}} {{ramp_time}} 0 {{step}}
wrdata low_{{index}}.txt v(pad) i(vsense)
destroy all

* driving high
alter @vout[pwl] = [ 0 {{vccd}} 1 {{vccd}} ]
tran {{step}} {{ramp_time}} 0 {{step}}
wrdata high_{{index}}.txt v(pad) i(vsense)
destroy all
