* run at tt, 1.8 V, with no temperature line
.param MC_MM_SWITCH=1
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
* .temp 27
.option seed=1 temp=27
.param vdd=1.8
