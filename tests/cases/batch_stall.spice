* batch_stall: a divider whose control section loops forever when the trial sets stall=1
.param top=1k
.param bottom=1k
.param stall=0
v1 in 0 1
r1 in out {top}
r2 out 0 {bottom}
vstall stall 0 {stall}
.control
op
let ratio = v(out)
let turns = 0
while v(stall) > 0.5
let turns = turns + 1
end
echo "ratio = $&ratio"
.endc
.end
