* vm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
Vdd vdd 0 1.62
Vin a 0 0
Xp0 y0 a vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.35
Xn0 y0 a 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4
.control
dc vin 0 1.62 0.002
meas dc vm0 when v(y0)=v(a)
let ishoot = 0
.endc

.end
