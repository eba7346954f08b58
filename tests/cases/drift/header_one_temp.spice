* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
* .temp is set once below
.param temp_rise=0
.option seed=1
.TEMP 27
.param vdd=1.8
