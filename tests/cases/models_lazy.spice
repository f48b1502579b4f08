* Values that nothing needs may hold anything, since the reader evaluates lazily
.include models_good.spice
.param unused = {nosuch +}

.subckt lazy a c
d1 a c dlazy area=2
.model dlazy d cj=1f vj=0.8 mj=0.5 bv={nosuch} ibv='1/0'
.ends
