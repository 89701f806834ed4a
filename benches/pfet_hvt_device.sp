pfet_01v8_hvt at L 0.15 um: on-current, on-resistance and off-current per um of width
* make devices rewrites the .lib, .temp and .param lines below for ss, so keep their form.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8

* source and body at VDD, as a header's KAPWR
Vs s 0 {vdd}
Vgon gon 0 0
Vgoff goff 0 {vdd}
Vdon don 0 0
Vdlin dlin 0 {vdd-0.05}
Vdoff doff 0 0

* on, linear and off devices, W 1 um each
xon don gon s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xlin dlin gon s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xoff doff goff s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1
echo "pfet_01v8_hvt: operating point"
op
let ion_ua_per_um = abs(i(Vdon))*1e6
let ron_x_w_ohm_um = 0.05/abs(i(Vdlin))
let ioff_pa_per_um = abs(i(Vdoff))*1e12
print ion_ua_per_um
print ron_x_w_ohm_um
print ioff_pa_per_um
.endc
.end
