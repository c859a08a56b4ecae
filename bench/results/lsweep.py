from explore import *
import sys
cases=[("4n",{"Lind":"4n","Rind":10.8,"Csub":"52f","w12":"80u","ng12":40},35.0),
       ("3n",{"Lind":"3n","Rind":8,"Csub":"40f","w12":"110u","ng12":55},46.0),
       ("3n_w60",{"Lind":"3n","Rind":8,"Csub":"40f","w12":"60u","ng12":30},46.0)]
for name,sz,ip0 in cases:
    m,f=tune_mim(sz,m0=5.0,iqdc="%gu"%(ip0*1.1)); print(name,"MIM",m,f,flush=True)
    ip,g=tune_gain(sz,m,target=45.5,ip0=ip0); print(name,"iq_pk",ip,g,flush=True)
    r=corners(sz,m,ip,cs=("tt","ss","ff","tt_cw","tt_cb","ff_cw","ss_cb"))
    for c,d in r.items(): print(name,c," ".join("%s=%.4g"%(k,d.get(k,float('nan'))) for k in ["gain_db","fmam_db","f_osc_hz","itot_a"]),flush=True)
    fr={c:run("fr",c,xp_of(sz,m),["iq_dc=%gu"%ip])["f0_hz"] for c in ("tt","ss","ff","tt_cw","tt_cb","ff_cw","ss_cb")}
    print(name,"fr",fr,flush=True)
