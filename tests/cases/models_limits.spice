* Grading coefficients at and just past the 0.9 that the capacitance rules accept
.subckt grading_at a c
d1 a c dat area=1
.model dat d cj=1f vj=0.8 mj=0.9
.ends

.subckt grading_over a c
d1 a c dover area=1
.model dover d cj=1f vj=0.8 mj=0.91
.ends
