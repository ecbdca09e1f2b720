# scratch generator for blocks/alc.sch (the .sch is the source; this just lays it out)
import sys
P='sg13g2_pr/'
out=['v {xschem version=3.4.7 file_version=1.2}','G {}','K {}','V {}','S {}','E {}']
n=[0]
def lab(x,y,net,right=False):
    n[0]+=1
    out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}'%(x,y,1 if right else 0,n[0],net))
def note(x,y,t):
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}'%(t,x,y))
def mos(kind,name,x,y,d,g,s,b,w,l,m=1,ng=1,why=''):
    out.append('C {%s%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=%d model=%s spiceprefix=X}'%(P,kind,x,y,name,l,w,ng,m,kind))
    if kind=='sg13_hv_nmos':
        lab(x+20,y-30,d,True); lab(x+20,y+30,s,True)
    else:
        lab(x+20,y-30,s,True); lab(x+20,y+30,d,True)
    lab(x-20,y,g); lab(x+20,y,b,True)
    if why: note(x+60,y-20,why)
def res(name,x,y,p,mm,w,l,why=''):
    out.append('C {%srppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=gnd spiceprefix=X b=0 m=1}'%(P,x,y,name,w,l))
    lab(x,y-30,p,True); lab(x,y+30,mm,True)
    if why: note(x+30,y-10,why)
def cmim(name,x,y,p,mm,w,l,m=1,why=''):
    out.append('C {%scap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=%d spiceprefix=X}'%(P,x,y,name,w,l,m))
    lab(x,y-30,p,True); lab(x,y+30,mm,True)
    if why: note(x+30,y-10,why)
def cw(net,x,y,val):
    out.append('C {capa.sym} %d %d 0 0 {name=Cw_%s m=1 value=%s footprint=1206 device="estimated wire load"}'%(x,y,net,val))
    lab(x,y-30,net,True); lab(x,y+30,'gnd',True)
def port(sym,name,x,y,net):
    out.append('C {%s.sym} %d %d 0 0 {name=%s lab=%s}'%(sym,x,y,name,net))

exec(open(sys.argv[1]).read())
open(sys.argv[2],'w').write('\n'.join(out)+'\n')
