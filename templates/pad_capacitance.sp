* point {{index}}: C_comp at VDDIO {{vddio}} V, {{temp}} C, driver off, PAD steps by {{step_size}} V across VDDIO / 2
alter vvddio dc = {{vddio}}
option temp = {{temp}}
option reltol = {{reltol}}
option trtol = {{trtol}}
alter vpad_base dc = {{half_vddio}}
alter vpad_span dc = 0
alter vpad_step dc = {{step_size}}
alter vpad_r dc = 0
alter @vstep[pwl] = [ 0 0 {{step_start}} 0 {{step_end}} 1 ]
alter voe_n dc = {{vccd}}
alter @vout[pwl] = [ 0 0 1 0 ]
tran {{step}} {{stop}} 0 {{tmax}}
wrdata cap_{{index}}.txt v(pad) i(vsense)
destroy all
