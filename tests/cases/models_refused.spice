* Subcircuits that the reader or the capacitance rules must refuse, one each
.subckt unknown_name a c
d1 a c dunknown area=1
.model dunknown d cj={nosuch*1e-15}
.ends

.subckt missing_subckt a c
x1 a c nowhere
.ends

.subckt circular a c first={second} second={first}
d1 a c dplain area={first}
.ends

.subckt level2 a c
d1 a c dlevel2 area=1
.model dlevel2 d level=2 cj=1f
.ends

.subckt tlevc2 a c
d1 a c dtlevc2 area=1
.model dtlevc2 d cj=1f tlevc=2
.ends

.subckt transit a c
d1 a c dtransit area=1
.model dtransit d cj=1f tt=1n
.ends

.subckt internal a c
d1 a mid dplain area=1
d2 mid c dplain area=1
.ends

.subckt resistor a c
d1 a c dplain area=1
r1 a c 1k
.ends

.subckt not_diode a c
d1 a c nmos_card area=1
.model nmos_card nmos level=1
.ends

.subckt unclosed_if a c
.if (1)
d1 a c dplain area=1
.ends

.model dplain d cj=1f vj=0.8 mj=0.5

.subckt unknown_late a c
d1 a c dlate area=1
.model dlate d
+ vj=0.8
+ cj={nosuch*1e-15}
.ends
