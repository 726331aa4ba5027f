* point {{index}}: VDDIO {{vddio}} V, {{temp}} C, PAD {{ramp_start}} to {{ramp_stop}} V
alter vvddio dc = {{vddio}}
alter vramp_start dc = {{ramp_start}}
alter vramp_stop dc = {{ramp_stop}}
option temp = {{temp}}

* driver off
alter voe_n dc = {{vccd}}
alter vout dc = 0
tran {{step}} {{ramp_time}} 0 {{step}}
wrdata off_{{index}}.txt v(pad) i(vsense)
destroy all

* driving low
alter voe_n dc = 0
alter vout dc = 0
tran {{step}} {{ramp_time}} 0 {{step}}
wrdata low_{{index}}.txt v(pad) i(vsense)
destroy all

* driving high
alter voe_n dc = 0
alter vout dc = {{vccd}}
tran {{step}} {{ramp_time}} 0 {{step}}
wrdata high_{{index}}.txt v(pad) i(vsense)
destroy all
