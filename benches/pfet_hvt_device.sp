pfet_01v8_hvt at L = 0.15 um: on-current, on-resistance and off-current per um of width
* Three devices, W 1 um each, source and body at VDD (as a header's KAPWR), one .op:
*   xon:  gate 0, drain 0            -> Ion  (|VGS| = |VDS| = VDD)
*   xlin: gate 0, drain VDD - 50 mV  -> on-resistance (|VGS| = VDD, |VDS| = 50 mV)
*   xoff: gate VDD, drain 0          -> Ioff (VGS = 0, |VDS| = VDD)
* As written: tt, 1.80 V, 25 C. `make devices` runs it there and, with the section, .temp
* and vdd changed, at ss, 1.60 V, 100 C (build/study/pfet_hvt_device_CORNER.log).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8
Vs s 0 {vdd}
Vgon gon 0 0
Vgoff goff 0 {vdd}
Vdon don 0 0
Vdlin dlin 0 {vdd-0.05}
Vdoff doff 0 0
xon don gon s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xlin dlin gon s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xoff doff goff s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.control
set num_threads=1
op
let ion_ua_per_um = abs(i(Vdon))*1e6
let ron_x_w_ohm_um = 0.05/abs(i(Vdlin))
let ioff_pa_per_um = abs(i(Vdoff))*1e12
print ion_ua_per_um
print ron_x_w_ohm_um
print ioff_pa_per_um
.endc
.end
