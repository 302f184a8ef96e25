* Mismatch sign test: one nmos_lvt and one pmos_lvt of 2 fins at |Vgs| 0.35 V, |Vds| 0.7 V, each beside
* a copy given the delvtrand that a threshold offset of +15 mV gives (DELV, written by the test); the
* copy must carry less current. MODELS is replaced by the kit's model file.
.include MODELS
.temp 25
vd d 0 0.7
vg g 0 0.35
va d da 0
vb d db 0
na da g 0 0 nmos_lvt l=20n nfin=2
nb db g 0 0 nmos_lvt l=20n nfin=2 delvtrand=DELV
vs s 0 0.7
vgp gp 0 0.35
vpa pa 0 0
vpb pb 0 0
npa pa gp s s pmos_lvt l=20n nfin=2
npb pb gp s s pmos_lvt l=20n nfin=2 delvtrand=DELV
.control
op
print i(va) i(vb) i(vpa) i(vpb)
.endc
.end
