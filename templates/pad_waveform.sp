* point {{index}}, fixture {{fixture}}: VDDIO {{vddio}} V, {{temp}} C, V_fixture {{v_fixture}} V
alter vvddio dc = {{vddio}}
option temp = {{temp}}
option reltol = {{reltol}}
option trtol = {{trtol}}
alter vpad_base dc = {{v_fixture}}
alter vpad_span dc = 0
alter vpad_step dc = 0
alter vpad_r dc = {{r_fixture}}
alter @vstep[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 0
alter @vout[pwl] = [ 0 0 {{rise_start}} 0 {{rise_end}} {{vccd}} {{fall_start}} {{vccd}} {{fall_end}} 0 ]

* settled high level
alter vout dc = {{vccd}}
op
wrdata high_{{index}}_{{fixture}}.txt v(pad) i(vsense)
destroy all
alter vout dc = 0

* both edges
tran {{step}} {{stop}} 0 {{tmax}}
wrdata wave_{{index}}_{{fixture}}.txt v(pad) i(vsense)
destroy all
