import subprocess, sys, json, math, concurrent.futures as cf
import os
B=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "run_bench.py")
def run(bench, corner, xp, sets=()):
    cmd=[B, bench, corner, "--xparams", xp]
    for s in sets: cmd += ["--set", s]
    p=subprocess.run(cmd, capture_output=True, text=True)
    d={}
    for l in p.stdout.splitlines():
        f=l.split()
        if len(f)>=3 and f[0]=="MEAS":
            try: d[f[1]]=float(f[2])
            except: d[f[1]]=f[2]
    return d
def xp_of(sz, m):
    return " ".join("%s=%s"%(k,v) for k,v in sz.items()) + " cmw=%.3fu cml=%.3fu"%(m,m)
def tune_mim(sz, f_t=4.5e9, m0=3.4, iqdc="30u"):
    # f ~ 1/sqrt(C0 + a m^2): secant on m^2
    ms=[m0, m0*1.1]; fs=[run("fr","tt",xp_of(sz,m),["iq_dc="+iqdc])["f0_hz"] for m in ms]
    for it in range(4):
        y=[1/f**2 for f in fs]; x=[m*m for m in ms]
        s=(y[-1]-y[-2])/(x[-1]-x[-2]); xt=x[-1]+(1/f_t**2-y[-1])/s
        if xt<1.14**2: return 1.14, fs[-1]
        mn=round(math.sqrt(xt)/0.005)*0.005
        f=run("fr","tt",xp_of(sz,mn),["iq_dc="+iqdc])["f0_hz"]
        ms.append(mn); fs.append(f)
        if abs(f-f_t)<5e6: break
    return ms[-1], fs[-1]
def tune_gain(sz, m, target=45.0, ip0=28.0, extra=()):
    ips=[ip0, ip0*1.08]; gs=[run("env","tt",xp_of(sz,m),["iq_pk=%gu"%i]+list(extra))["gain_db"] for i in ips]
    for it in range(5):
        s=(gs[-1]-gs[-2])/(ips[-1]-ips[-2]); ipn=ips[-1]+(target-gs[-1])/s
        ipn=round(ipn,2)
        g=run("env","tt",xp_of(sz,m),["iq_pk=%gu"%ipn]+list(extra))["gain_db"]
        ips.append(ipn); gs.append(g)
        if abs(g-target)<0.5: break
    return ips[-1], gs[-1]
def corners(sz, m, ip, cs=("tt","ss","ff","sf","fs"), extra=()):
    out={}
    with cf.ThreadPoolExecutor(2) as ex:
        futs={c: ex.submit(run,"env",c,xp_of(sz,m),["iq_pk=%gu"%ip]+list(extra)) for c in cs}
        for c in cs: out[c]=futs[c].result()
    return out
if __name__=="__main__":
    sz=json.loads(sys.argv[1]); extra=sys.argv[2:] 
    m,f=tune_mim(sz); print("MIM",m,f, flush=True)
    ip,g=tune_gain(sz,m,extra=extra); print("iq_pk",ip,g, flush=True)
    res=corners(sz,m,ip,extra=extra)
    for c,d in res.items():
        print(c, " ".join("%s=%.4g"%(k,d.get(k,float('nan'))) for k in ["gain_db","fmam_db","f_osc_hz","itot_a","resid_rel_db"]))
