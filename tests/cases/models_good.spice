* Small diode library for the model reader: defaults, overrides, branches and sections
.param scale_cj = 1
.lib models_sections.spice typical
.PARAM sel=1
+ spare = 2

.subckt pair a c params: wide=2 branch=0
.params
+ long=3 area_um={wide*long}
+ perim_um='2*(wide+long)'
.if (branch < 1)
d1 a c dbottom area={area_um} pj={perim_um}
.elseif (branch == 1)
d2 a c dside area=area_um pj=perim_um m=2
.else
d3 a c dbottom {area_um*4}
.endif
.model dbottom d (level=1 cjo=0.3f cj={0.5f*scale_cj} mj=0.4 vj=0.7 cjsw=0.1f mjsw=0.3
+ php=0.6)
.ends pair

.SUBCKT Top anode cathode
x1 anode cathode pair wide=4
x2 anode cathode PAIR branch=1
x3 anode cathode pair branch={sel+1} long=5
dlarge anode cathode dlevel3 w=10 l=20
.ends

.model dside d level=1 cjsw=0.2f mjsw=0.25 php=0.8 tnom=27 tlevc=1 ctp=1e-3 tphp=1e-3
.model DLEVEL3 D level=3 cj=1e-16 mj=0.5 pb=0.8 cjsw=2e-17 tnom=30 tm1=1e-3
