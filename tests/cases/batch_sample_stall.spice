* batch_sample_stall: a divider with a drawn lower resistor, whose control section loops forever in the unit that stall_unit names
.param top=1k
.param stall_unit=-1
v1 in 0 1
r1 in out {top}
r2 out 0 {1k*(1+0.1*agauss(0,1,1))}
vstall stall 0 {stall_unit}
.control
op
let ratio = v(out)
let unit = @trial@
let turns = 0
while abs(v(stall) - unit) < 0.5
let turns = turns + 1
end
echo "ratio = $&ratio"
.endc
.end
